.param vc=0.3 vc_after=vc step_at=1 b2=1 b1=0 b0=0
.param vccm=0.45

* SOURCE
rsourcep sigp inp 100
rsourcen sign inn 100

* AMPLIFIER
xdut vdd 0 inp inn outp outn vcp vcn vref trim2 trim1 trim0 vga

* CONTROL AND REFERENCE
* One source sets the differential control. In a transient it may step once, at
* step_at to vc_after. The gain bench replaces its waveform with a sweep.
vcontrol controldiff 0 dc {vc} pwl(0 {vc} {step_at} {vc} {step_at + 50n} {vc_after})
vcontrolcm controlcm 0 {vccm}
econtrolp controlp controlcm controldiff 0 0.5
econtroln controln controlcm controldiff 0 -0.5
rcontrolp controlp vcp 1k
rcontroln controln vcn 1k
vreference reference 0 0.45
rreference reference vref 1k

* TRIM PINS
vtrim2 trimsource2 0 {vdd*b2}
vtrim1 trimsource1 0 {vdd*b1}
vtrim0 trimsource0 0 {vdd*b0}
rtrim2 trimsource2 trim2 10k
rtrim1 trimsource1 trim1 10k
rtrim0 trimsource0 trim0 10k

* LOAD STAGE
* A second amplifier at mid gain and code 4, on its own supply pin vddl.
rloadcontrolp reference loadvcp 1k
rloadcontroln reference loadvcn 1k
rloadtrim2 vddl loadtrim2 10k
rloadtrim1 0 loadtrim1 10k
rloadtrim0 0 loadtrim0 10k
xload vddl 0 outp outn loadoutp loadoutn loadvcp loadvcn vref loadtrim2 loadtrim1 loadtrim0 vga
cloadp loadoutp 0 100f
cloadn loadoutn 0 100f
