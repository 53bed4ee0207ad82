.param trim_target_db=6.83 $ minimum gain at tt, 27 C, code 4
