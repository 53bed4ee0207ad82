.param vc=0.3

* SOURCE
rsourcep sigp inp 100
rsourcen sign inn 100

* TWO STAGES
* Both stages take the same differential control. The second stage is fed
* straight from the first stage's followers, as in the receiver.
xfirst vdd 0 inp inn midp midn vcp vcn vref firsttrim2 firsttrim1 firsttrim0 vga
xsecond vdd 0 midp midn outp outn vcp vcn vref secondtrim2 secondtrim1 secondtrim0 vga

* CONTROL AND REFERENCE
vcontrol controldiff 0 dc {vc}
vcontrolcm controlcm 0 0.45
econtrolp controlp controlcm controldiff 0 0.5
econtroln controln controlcm controldiff 0 -0.5
rcontrolp controlp vcp 1k
rcontroln controln vcn 1k
vreference reference 0 0.45
rreference reference vref 1k

* TRIM PINS
* Code 4 on every stage, each through its own 10 kOhm.
rfirsttrim2 vdd firsttrim2 10k
rfirsttrim1 0 firsttrim1 10k
rfirsttrim0 0 firsttrim0 10k
rsecondtrim2 vdd secondtrim2 10k
rsecondtrim1 0 secondtrim1 10k
rsecondtrim0 0 secondtrim0 10k

* LOAD STAGE
* A third amplifier at mid gain and code 4, on its own supply pin vddl.
rloadcontrolp reference loadvcp 1k
rloadcontroln reference loadvcn 1k
rloadtrim2 vddl loadtrim2 10k
rloadtrim1 0 loadtrim1 10k
rloadtrim0 0 loadtrim0 10k
xload vddl 0 outp outn loadoutp loadoutn loadvcp loadvcn vref loadtrim2 loadtrim1 loadtrim0 vga
cloadp loadoutp 0 100f
cloadn loadoutn 0 100f
