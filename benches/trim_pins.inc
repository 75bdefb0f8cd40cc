* trim_pins.inc: the six static trim pins, each driven through 50 ohm from a PWL source
* (vtrim0 .. vtrim5, held at 0 V until the bench or trim_windows.ctl alters them). Hand-written;
* included by the benches that drive the trim code.
Vtrim0 t0_s 0 pwl(0 0)
Vtrim1 t1_s 0 pwl(0 0)
Vtrim2 t2_s 0 pwl(0 0)
Vtrim3 t3_s 0 pwl(0 0)
Vtrim4 t4_s 0 pwl(0 0)
Vtrim5 t5_s 0 pwl(0 0)
Rt0 t0_s trim0 50
Rt1 t1_s trim1 50
Rt2 t2_s trim2 50
Rt3 t3_s trim3 50
Rt4 t4_s trim4 50
Rt5 t5_s trim5 50
