* bugosc_ref: constant-gm (beta-multiplier) current reference with start-up leg and power-down.
* Ports: vdda vssa pd iref iok iov.  pd = 0 runs, pd = vdda powers down (from a kit buf_1 on vdda).
* iok: two more M5 units' current (2 I2) behind their own switch on s, for bugosc_sense: it flows
* only once the start-up kick has ended and the loop runs on its own (bias_ok is armed by it).
* iov: one more M5 unit (I2 = iref/4, ten of the mirror's unit currents) behind its own switch on
* s, for bugosc_sense's settling detector (bias_ok waits until the gate line's overshoot is gone).
* I2*R = Ut*ln(K) in weak inversion (bulk at vssa, so n cancels), K = 8 as a current-density
* ratio: 8 units of M2 at I2 against 3 units of M1 at I1 = 3*I2.  iref = 4*I2, about 2.0 uA at
* tt, 27 C (I2*R = 65 mV there, 1.22*Ut*ln 8: moderate-inversion excess).  iref ~ T/R(T).
* Branches I1 = 1.49, I2 = 0.50, iref = 1.97 uA: 3.96 uA at tt, and 9 nA in the start-up's
* detector (MPA-MNA).  The 3:1 split puts the larger current on the diode that drives the
* pair's gate line (gm/C), for the 0.6 us start-up.
* Hand-written. Wire loads (Cw_*) are estimates and go once the block is drawn.
.subckt bugosc_ref vdda vssa pd iref iok iov

* ---- NMOS pair, unit 18/2 (36 um2) ----
* M1, diode: 3 units, W/L = 27 at I1 = 1.5 uA: inversion coefficient 0.09 at tt; 108 um2 for flicker
XMN1_0 ng ng vssa vssa sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMN1_1 ng ng vssa vssa sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMN1_2 ng ng vssa vssa sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
* M2: 8 units at I2 = I1/3: current density 1/8 of M1's (K = 8); 288 um2
XMN2_0 nb ng ns vssa sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMN2_1 nb ng ns vssa sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMN2_2 nb ng ns vssa sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMN2_3 nb ng ns vssa sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMN2_4 nb ng ns vssa sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMN2_5 nb ng ns vssa sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMN2_6 nb ng ns vssa sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMN2_7 nb ng ns vssa sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
* Cascode on M2: holds M2's drain (nb) at 0.19-0.30 V whatever vdda does (L=2 DIBL alone
* moved iref 3.8 % over 1.62-1.98 V).  56/1 keeps its VGS below M1's even at nA currents, so
* M2 never sits in triode on the way up (a smaller cascode gave a stable 0.13 uA state).
XMN2C pg nc nb vssa sky130_fd_pr__nfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.6 ps=112.6
* R = 132 kohm at tt: 406 squares of res_high_po at w = 0.69 um, sets I2 = 0.50 uA
XR1 ns vssa vssa sky130_fd_pr__res_high_po w=0.69 l=280
* Rn = 170 kohm at tt: cascode gate nc = ng + I1*Rn, 0.19 V (ss_cold) to 0.31 V (ff_hot) above ng
XRN nc ng vssa sky130_fd_pr__res_high_po w=0.69 l=360
* 0.63 pF on nc (pfet in accumulation, well at vssa): without it the cascode's follower action
* on nb closes a positive loop through pg, |T| reaches 1.15 near 2.5 MHz at ss_cold (7.5x
* peaking); with it |T| never exceeds its DC value of 0.38
XMCG vssa nc vssa vssa sky130_fd_pr__pfet_01v8 w=9 l=9 ad=2.61 as=2.61 pd=18.58 ps=18.58

* ---- PMOS mirror, unit 5/2 at 0.5 uA ----
* Few small units keep the pg line light (0.26 pF) for the start-up; 12 units of the same
* size cut iref's 1 kHz noise 15 % but start 0.1 us slower at 1.98 V, -40 C.
* M4 diode: 1 unit (I2)
XMP4_0 pg pg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* M3: 3 units into nc (I1 = 3*I2)
XMP3_0 nc pg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3_1 nc pg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3_2 nc pg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* M5: 4 units, iref = 4*I2 = 2 uA: the core's mirror gate line settles with C/gm of its input
* diode, and gm = iref/(n Ut) in weak inversion, so iref sets the wake-up's settling
XMP5_0 po pg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP5_1 po pg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP5_2 po pg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP5_3 po pg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Output switch, gate s: open in power-down (cuts the iref branch) and during the start-up
* kick (no 10 uA spike into the core's gate line).  Closed, its gate at vssa, it sits near
* threshold and shields M5 from the load swing; 2/0.5 for twice the current of a 1/0.5
XMSO iref s po vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M6: two units (2 I2, 1.0 uA at tt) for iok, behind a switch on s like the output's: the copy
* flows only while s is low, so neither the kick nor a ramp-coupled s can fake a running loop.
* Two units, so the sense node rises within about 0.3 us of the loop's start (one unit took
* 1 us at ss_cold, and the start-up precharge overshot the line 14-fold meanwhile); once it
* has risen they carry only the sense string's 0.13-0.2 uA.
XMP6_0 pk pg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP6_1 pk pg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSK iok s pk vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M7: one unit (I2) for iov, behind a switch on s like the others: the settling detector's
* reference, a fixed fraction of iref whatever the corner (a ratio of M5 units).
XMP7_0 pv pg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSV iov s pv vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Start-up: once running, only the detector branch MPA-MNA draws current (5-14 nA) ----
* s: pulled to vdda by MPU while a is low, coupled up by a supply ramp (MCC, 0.28 pF),
* cleared by MS2 once ng nears its running level (40/1: wide, so the kick ends on time).
* a: high only while the loop carries current.  MPA, a 1/1 copy of M4 (0.4 of a unit, about
* 0.2 uA when saturated), pulls up against MNA, a 0.42/4 copy of M1 (about 1/86 of a unit,
* 6 nA at tt): some 30 to 1 at any loop current, so a sits within 2 mV of vdda while the loop
* runs and MPU is off (running operating point at the four locked corners, ring held: 5-14 nA
* in the branch; hand runs of the analog part).  pd clears a at once (MAC), so MPU has s at
* vdda within 10 ns of pd rising (up to 20 ns at 1.62 V, -40 C).  After a power-down of any
* length a is low, and it rises only once pg carries current (the kick's own pull on pg raises
* it; MS2 then ends the kick), so s is driven high, and the kick runs, until the loop conducts,
* whatever state the clamps had reached.
XMPA a pg vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA a ng vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAC a pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2/0.5: takes s (about 0.3 pF) to vdda within those 10-20 ns, while MS2 still conducts
XMPU s a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCC s vdda s vssa sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS2 s ng vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Kick while s is high: MSTP pulls pg (a few uA), MST charges ng from vdda,
* MSH ties nc to ng so that M3's surge goes into the gate line instead of overcharging nc
XMSTP pg s sa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWN sa pdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMST sd s ng vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSW sd pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH nc s ng vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Diode pg -> nc: conducts while pg - nc is above its threshold, as with the loop off in a
* supply ramp, and adds to the kick there (ramp case, refstart bench at ss_cold: 1.98 us after
* the ramp, 2.19 us without it).  It is no start-up of its own: at ss, -40 C it falls below
* its threshold with the loop still off.  Running, pg - nc is -0.30 V (ss_cold) to +0.26 V
* (ff_hot).
XMSI pg pg si vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWI si pdb nc vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* iok clamp while the start-up runs: in a supply ramp the sense's rx string (24 long NMOS with
* gates at vdda) is coupled up through its gate capacitance (about 0.2 uA at 0.16 V/us) and at
* ss, -40 C, 1.3 V conducts too little to hold iok down: iok rose to 0.47 vdda, rx read 1
* before the reference ran, the precharge stopped and the line was left to iref alone (ramp
* settling 5.8 us at ss_cold).  s is high from power-down until the reference runs (its ng near
* its running level), also while a ramp keeps coupling it up, so iok is held at vssa while s is
* above about a third of vdda.  s2 squares s: sdn's NMOS 2/0.5 against a 0.42/8 PMOS trips low,
* and the pair draws nothing once s rests at a rail.
XMQSP sdn s vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQSN sdn s vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ2P s2 sdn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ2N s2 sdn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/0.5: sinks the string's coupled 0.2 uA with iok under 10 mV at 1.1 V, ss, -40 C
XMKC iok s2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Power-down: gate lines to their rails; every path into them opened by pd/pdb ----
XMCN ng pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCP pg pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pdb inverter, long channel for low leakage
XMIP pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Cw_ng ng vssa 10f   $ wire load estimate: gate line across the 11 pair units, about 100 um
Cw_pg pg vssa 5f    $ wire load estimate: PMOS gate line over 11 units, about 50 um
.ends bugosc_ref
