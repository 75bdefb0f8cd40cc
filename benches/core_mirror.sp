core_mirror: the trim mirror's output current ratio I(63)/I(0), on the drawn core alone
* Row mirror_ratio of signoff/core.toml (core_mirror.ratio_63_0; nominal (32 + 63) / 32 = 2.969).
* Circuit: bugosc_core (under `signoff run`, its extracted layout) with
* - iref from a 2.0 uA current source with a 20 Mohm || 0.2 pF shunt (the reference's output
*   branch, estimated): the shunt takes the same 1 % at both codes, so the ratio keeps it out;
* - idac into the core's own vbp diode through a 0 V ammeter (the load that the top joins);
* - pd at 0 and pd_b at vdd, and the six trim pins, through 50 ohm;
* - sd (the two sense units' drain) to vdd through 100 kohm (about 10 mV at their 0.1 uA);
* - the ring opened: ring_in held low through 50 ohm, ring_out loaded with 5 fF;
* - filt at vdd through 50 ohm (the bias filter in use, its bypass open, as after the wake-up);
*   vbpf, the filtered node, has only the core's own loads.
* Measured: i(vam) from an operating point at code 0 and at code 63; ratio_63_0 = I(63) / I(0).
* An operating point with I(0) under 0.5 uA (the mirror did not conduct) stops with an error.
Vsupa vdda 0 {vdd}
Iref vdda iref dc 2u
Rsh iref 0 20meg
Csh iref 0 0.2p
Vpd pd_s 0 0
Rpd pd_s pd 50
Vpdb pdb_s 0 {vdd}
Rpdb pdb_s pd_b 50
Vtrim0 t0_s 0 0
Vtrim1 t1_s 0 0
Vtrim2 t2_s 0 0
Vtrim3 t3_s 0 0
Vtrim4 t4_s 0 0
Vtrim5 t5_s 0 0
Rt0 t0_s trim0 50
Rt1 t1_s trim1 50
Rt2 t2_s trim2 50
Rt3 t3_s trim3 50
Rt4 t4_s trim4 50
Rt5 t5_s trim5 50
Vam vbp idac 0
Rsd vdda sd 100k
Vrin rin_s 0 0
Rrin rin_s ring_in 50
Cro ring_out 0 5f
Vfilt filt_s 0 {vdd}
Rfilt filt_s filt 50
Xcore vdda 0 pd pd_b iref sd trim0 trim1 trim2 trim3 trim4 trim5 idac vbp vbn ring_in ring_out
+ vbpf filt bugosc_core
.control
set num_threads=1
let vh = @vsupa[dc]
let imir = vector(2)
op
let imir[0] = i(vam)
alter @vtrim0[dc] = vh
alter @vtrim1[dc] = vh
alter @vtrim2[dc] = vh
alter @vtrim3[dc] = vh
alter @vtrim4[dc] = vh
alter @vtrim5[dc] = vh
op
let imir[1] = i(vam)
let ilo = imir[0]
let ihi = imir[1]
if ilo lt 0.5u
  echo "core_mirror: error: I(0) is $&ilo A: the mirror did not conduct"
  quit 1
end
let ratio_63_0 = ihi / ilo
let i_code0_ua = ilo * 1e6
let i_code63_ua = ihi * 1e6
echo "i_code0_ua = $&i_code0_ua"
echo "i_code63_ua = $&i_code63_ua"
echo "ratio_63_0 = $&ratio_63_0"
.endc
.end
