#!/usr/bin/env python3
"""Types out ip/bugosc_core.spice, the drawn core of bugosc: trim mirror, bias legs, filter, ring.

The mirror is a regular array of separate unit instances (one per unit, so that each unit
draws its own mismatch); this script writes it so that the netlist and the unit count
cannot drift apart.  Run from the repository root:  python3 tools/gen_core.py
Standard library only.
"""
import os
import sys

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip", "bugosc_core.spice")

# ---- sizes (um); the reason for each is written beside the device in the netlist ----
UNIT = (5.0, 6.0)       # mirror unit W/L: 30 um2
SW = (0.6, 0.6)         # unit switch W/L (source side)
N_IN = 40               # input diode units
N_BASE = 32             # base leg units
N_SENSE = 2             # bias_ok sense units
PDIODE = (8.0, 2.0)     # vbp diode, vbn-leg PMOS and PMOS starve devices
NDIODE = (8.0, 10.0)    # vbn diode and NMOS starve devices (80 um2)
RSWP = (1.0, 0.3)       # ring PMOS switch
RSWN = (0.5, 0.3)       # ring NMOS switch
CAPP = (2.0, 4.7)       # ring node MOS capacitor, PMOS gate to vdda
N_STAGES = 5
# ---- vbp filter (design review C3, D1, D2, D5); every device named XMF* ----
FR = (0.5, 20.0)        # series element: NMOS in triode, gate at vdda (carries no DC current)
N_FR = 8                # of them in series
FC = (10.0, 10.0)       # filter capacitor: PMOS, gate on vbpf, source/drain/body at vdda
N_FC = 6                # of them
FBN = (0.84, 0.5)       # bypass transmission gate, NMOS
FBP = (0.84, 0.5)       # bypass transmission gate, PMOS
FBND = (0.42, 0.5)      # half-size dummies on the filter side (charge injection)
FBPD = (0.42, 0.5)
FLOG_N = (0.42, 0.5)    # NAND and inverter that make the bypass gates
FLOG_P = (0.42, 0.5)

def geo(w):
    """ad/as/pd/ps for a single-finger device of width w (0.29 um diffusion)."""
    a = w * 0.29
    p = 2 * (w + 0.29)
    return f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}"


def nmos(name, d, g, s, b, wl):
    w, l = wl
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8 w={w:g} l={l:g} {geo(w)}"


def pmos(name, d, g, s, b, wl):
    w, l = wl
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__pfet_01v8 w={w:g} l={l:g} {geo(w)}"


def unit_with_switch(tag, drain, sw_gate, lines):
    """One mirror unit and its own source-side switch."""
    lines.append(nmos(f"MU_{tag}", drain, "iref", f"s_{tag}", "vssa", UNIT))
    lines.append(nmos(f"MS_{tag}", f"s_{tag}", sw_gate, "vssa", "vssa", SW))


def filter_block(L):
    """The vbp filter: series element, capacitor and bypass."""
    a = L.append
    a("* ---- vbp filter (design review C3, D1, D2, D5): vbp diode -> series element -> vbpf ----")
    a("* The five PMOS starve gates and the vbn leg's PMOS sit on vbpf.  At ss_cold_hi the period's")
    a("* bias noise was white noise of the reference and mirror up to f/2; the filter's pole keeps")
    a("* it below about 10 kHz.  Hand runs (schematic, 8 MHz code, bypass open, .ac and .noise of")
    a("* v(vbpf) from 1 kHz to f/2): pole 11.7 kHz at ss_cold_hi, 13.4 kHz at ss_cold, 9.3 kHz at tt,")
    a("* 6.9 kHz at ff_hot (time constant 14-23 us); noise 32 uV rms at ss_cold_hi against 75 uV")
    a("* bypassed, of which the series element's kT/C (about 6.5 pF in all on vbpf) is 22 uV.")
    a(f"* Series element: {N_FR} NMOS {FR[0]:g}/{FR[1]:g} in series, gates at vdda, in triode with no DC current:")
    a("* 0.26-0.68 Mohm each over the corners (2.1-5.4 Mohm in all).  MOS only, so the drawn core")
    a("* stays MOS; L = 20 is the models' longest, and W = 0.42 at L = 20 is refused by the ss")
    a("* models (Pclm < 0).  An NMOS rather than a PMOS: with its gate at vdda its VGS is the diode's")
    a("* VSG (0.8-1.3 V), where a PMOS with its gate at vssa would see only vbp (0.38-0.9 V), hundreds")
    a("* of Mohm at ss.  Each internal node's junctions (the simulator's gmin) pull vbpf by 35-90 uV")
    a("* (0.05-0.13 % at 14.6 /V) with the bypass open; fewer, longer devices would cut it, but no")
    a("* model is longer.")
    nodes = ["vbp"] + [f"fr{k}" for k in range(1, N_FR)] + ["vbpf"]
    for k in range(N_FR):
        a(nmos(f"MFR{k + 1}", nodes[k], "vdda", nodes[k + 1], "vssa", FR))
    a(f"* Capacitor: {N_FC} PMOS {FC[0]:g}/{FC[1]:g}, gate on vbpf, to vdda (the starve devices' source, so their VSG")
    a("* holds as vdda moves): 5.4-6.5 fF/um2 at the diode's VSG (in inversion), about 3.8 pF; with")
    a("* bugosc_decap's 0.6 pF and the gates on vbpf, about 6 pF.  Its kT/C is the largest term left")
    a("* (22 uV: 56 ps through the period sensitivity of 14.6 /V at ss_cold_hi; all of v(vbpf), 82 ps).")
    a("* A larger capacitor lowers it, but while bypassed the node follows the diode with its")
    a("* capacitance over the diode's gm (32-34 uS at every corner, hand .ac): 0.18 us here, 0.35 us")
    a("* at 10 pF, which the wake-up's gated periods wait for, after the mirror line's own recovery")
    a("* from the start-up precharge (at ss_cold_hi, 8 MHz code, the ring's period came within 2 %")
    a("* 1.0 us later than with no filter at 10 pF, 0.35 us later at 6 pF: hand runs of the analog")
    a("* part's wake-up, schematic).")
    a("* A PMOS gate capacitor holds little charge above its threshold, so the wake-up moves little.")
    for k in range(N_FC):
        a(pmos(f"MFC{k + 1}", "vdda", "vbpf", "vdda", "vdda", FC))
    a("* Bypass: closed (byp = 1) while pd = 1 or filt = 0; open (the filter in) once the qualifier")
    a("* raises filt, 15 cycles after clk_ok.  byp = NAND(filt, pd_b); byp_b its complement.")
    a(pmos("MFLP1", "byp", "filt", "vdda", "vdda", FLOG_P))
    a(pmos("MFLP2", "byp", "pd_b", "vdda", "vdda", FLOG_P))
    a(nmos("MFLN1", "byp", "filt", "fln", "vssa", FLOG_N))
    a(nmos("MFLN2", "fln", "pd_b", "vssa", "vssa", FLOG_N))
    a(pmos("MFLP3", "byp_b", "byp", "vdda", "vdda", FLOG_P))
    a(nmos("MFLN3", "byp_b", "byp", "vssa", "vssa", FLOG_N))
    a(f"* Transmission gate {FBN[0]:g}/{FBN[1]:g} n and p (vbp runs from 0.38 V at ss_cold to 0.9 V at ff_hot, where the")
    a("* NMOS alone is weak): 4.4-9.5 kohm (hand .ac), below the diode's 1/gm (30 kohm), so vbpf")
    a("* follows vbp while bypassed, and power-down's vbp clamp (MCP) parks vbpf at vdda through it.")
    a(f"* Half-size dummies {FBND[0]:g}/{FBND[1]:g} on the vbpf side, on the opposite gate, take back the channel")
    a("* charge each switch leaves there.  Opened with the ring held (hand run, tt) the node moved")
    a("* 80 uV.  With the ring running, the opening comes just after a clk_ring edge (filt is the")
    a("* qualifier's), when the restorer's starved inverter switches: with its PMOS gate on vbp that")
    a("* kicked vbp by 3 mV, vbpf followed through the switch, and the opening froze a 0.5 mV step")
    a("* (0.8 % of the period at ss_cold_hi); a gate ramped over 3 us did little better.  The top")
    a("* puts the restorer's gate on vbpf: hand runs (the analog part, filt from a flip-flop on")
    a("* clk_ring, schematic) then read the period's mean of vbpf 10-20 uV (0.02 %) from its value")
    a("* before the opening at tt, ss_cold_hi and ff_hot.")
    a(nmos("MFBN", "vbp", "byp", "vbpf", "vssa", FBN))
    a(pmos("MFBP", "vbp", "byp_b", "vbpf", "vdda", FBP))
    a(nmos("MFBND", "vbpf", "byp_b", "vbpf", "vssa", FBND))
    a(pmos("MFBPD", "vbpf", "byp", "vbpf", "vdda", FBPD))
    a("* No fast charge of vbpf (design review D1).  A sink ended by a replica level (a PMOS stack")
    a("* like the diode against two mirror units) was tried: at a wake-up from a long power-down the")
    a("* units carry the start-up precharge's overshoot of the gate line (several times their final")
    a("* current), so the sink ran far past the level (vbpf 0.38 V against 0.65 V at tt) and the ring")
    a("* started 5 times too fast: 8 % period error at clk_ok (macro bench, tt).  Without it the")
    a("* same overshoot of idac pulls vbpf down, and the ring starts only once vbpf and vbn are near")
    a("* their levels, so the qualifier's 18 cycles after bias_ok are counted on settled bias: hand")
    a("* runs of the analog part (8 MHz code, pd released after a long power-down, schematic): ring")
    a("* start 0.6 us after pd falls at ss_cold_hi, 0.9 us at tt, 1.3 us at ss_cold, 0.7 us at")
    a("* ff_hot; the 18th period within 0.05 % of final at all four.")
    L.append("")

def build():
    L = []
    a = L.append
    a("* bugosc_core: the drawn core of bugosc: 6-bit binary-weighted trim mirror (with the two")
    a("* bias_ok sense units), vbp/vbn bias legs, the vbp filter with its bypass, and")
    a("* the five-stage current-starved ring.")
    a("* Ports: vdda vssa pd pd_b iref sd trim0 trim1 trim2 trim3 trim4 trim5 idac vbp vbn ring_in ring_out")
    a("*   vbpf filt")
    a("*   pd: 0 = run, vdda = power-down; pd_b its complement (from bugosc_sense).")
    a("*   trim0..5: static code 0-63 at 0 / vdda.  sd: drain of the two sense units (to bugosc_sense).")
    a("*   iref: about 2.0 uA into the input diode.  idac/vbp and ring_in/ring_out are port pairs")
    a("*   that the top joins (a bench may meter the mirror or open the loop between them).")
    a("*   vbpf: the filtered starve PMOS gate line (to bugosc_decap); filt: 1 = the vbp filter in")
    a("*   (its bypass open), from the wake-up qualifier; the bypass is closed while pd = 1 whatever filt.")
    a("* I(idac) = (32 + code) iref / 40;  f = k (32 + code), k about 0.145 MHz a unit at tt, 1.8 V,")
    a("* 27 C (8.1 MHz at code 24; 4.5 MHz at code 0, 13.5 MHz at code 63).")
    a("* The bias_ok squaring, the start-up precharge and the power-down inverter are the schematic")
    a("* leaf bugosc_sense.")
    a("* generated by tools/gen_core.py; do not edit.")
    a("* No estimated wire loads: the block is drawn (layout/core.py), and its extraction carries them.")
    a("* Every mirror unit is its own instance (never m=): each draws its own mismatch.")
    a(".subckt bugosc_core vdda vssa pd pd_b iref sd trim0 trim1 trim2 trim3 trim4 trim5 idac vbp")
    a("+ vbn ring_in ring_out vbpf filt")
    a("")
    a(f"* ---- trim mirror: unit W/L = {UNIT[0]:g}/{UNIT[1]:g} (30 um2): sigma of a unit's current 1.96 % at ss_cold")
    a("* (-40 C), <= 2.2 % for the 3.5 % step with all 90 samples; deep in weak inversion (gm/I 29/V at")
    a("* ss_cold) so the gate line's time constant C/gm is short: the diode's gm is iref/(n Ut),")
    a("* so 40 input units at iref = 2 uA (I_u still 50 nA) halve it against 20 units at 1 uA:")
    a("* by hand about 0.35 us at ss_cold (14 pF over 40 uS); a 1.5/20 unit of the same area, 1.5x.")
    a("* The wake-up's gated periods need the line settled to 2 % within the qualifier's count.")
    a(f"* Each unit has its own source-side switch {SW[0]:g}/{SW[1]:g} (0.2 mV drop at 50 nA, 0.5 % of the current, equal")
    a("* in every unit): an off unit's source floats up, so it loads the gate line with 53 fF instead")
    a("* of the 190 fF of a unit in triode behind a drain-side switch.  A code step draws charge from")
    a("* the line (46 mV at 31->32) that settles with the line's time constant: 0.2 % in about 7 us.")
    a(f"* Input diode: {N_IN} units take iref (I_u = 50 nA at tt); switches always on, matched to the bits.\n* The gate line is the node iref itself (the diode's gate and drain).")
    for k in range(N_IN):
        unit_with_switch(f"in{k}", "iref", "vdda", L)
    a(f"* Base leg: {N_BASE} units through always-on switches (code 0 = 32 units).")
    for k in range(N_BASE):
        unit_with_switch(f"b{k}", "idac", "vdda", L)
    for bit in range(6):
        a(f"* Bit {bit}: {2 ** bit} unit(s), switches on trim{bit}.")
        for k in range(2 ** bit):
            unit_with_switch(f"t{bit}_{k}", "idac", f"trim{bit}", L)
    a("* Power-down clamp: gate line to vssa, so no unit copies a 1/t tail into vbp.")
    a(nmos("MCNG", "iref", "pd", "vssa", "vssa", SW))
    a("")
    a(f"* ---- bias_ok sense units: {N_SENSE} units on the gate line sink from the sense diode in")
    a("* bugosc_sense (port sd); matched to the array, so they carry a unit current each.")
    for k in range(N_SENSE):
        unit_with_switch(f"s{k}", "sd", "vdda", L)
    a("")
    a("* ---- vbp: PMOS diode that idac sinks from; vbn leg mirrors it 1:1 into the NMOS diode ----")
    a(f"* PMOS {PDIODE[0]:g}/{PDIODE[1]:g} (16 um2, |Vtp| about 1 V): VSG 1.27 V at ss_cold, code 63 (3.2 uA) leaves")
    a("* 0.35 V on the units, which need 0.04 V; L = 2 buys 0.14 V over a 4/4.  The five PMOS starve")
    a("* devices are the same device, so I_s = idac; they and the vbn leg's PMOS take the filtered")
    a("* node vbpf (below), which carries no DC current, so the DC is the diode's (design review D5:")
    a("* the vbn leg on vbpf too, so that the falling ramps see no unfiltered vbp noise).")
    a(pmos("MPD", "vbp", "vbp", "vdda", "vdda", PDIODE))
    a(pmos("MPL", "vbn", "vbpf", "vdda", "vdda", PDIODE))
    a(f"* NMOS diode {NDIODE[0]:g}/{NDIODE[1]:g} = 80 um2 for the flicker term; the five NMOS starve devices match it.")
    a(nmos("MND", "vbn", "vbn", "vssa", "vssa", NDIODE))
    a("* Power-down clamps: vbp to vdda (vbpf with it, through the closed bypass), vbn to vssa")
    a("* (starve devices off).")
    a(pmos("MCP", "vbp", "pd_b", "vdda", "vdda", SW))
    a(nmos("MCN", "vbn", "pd", "vssa", "vssa", SW))
    a("")
    filter_block(L)
    a("")
    a("* ---- ring: five stages PMOS starve - PMOS switch - NMOS switch - NMOS starve ----")
    a(f"* Switches {RSWP[0]:g}/{RSWP[1]:g} p and {RSWN[0]:g}/{RSWN[1]:g} n: short, so the starve devices set the slope and f")
    a("* stays within 2 % of linear in (32 + code) at tt; longer switches (L = 1) bend f(63)/f(0) from")
    a("* 2.97 to 2.4 and lose coverage at ss.  Their gate is within 3 fF of the restorer's first stage")
    a(f"* (1/0.5, 0.5/0.5), so ring_out sees the load of the other nodes.  Node load: a PMOS gate capacitor")
    a(f"* {CAPP[0]:g}/{CAPP[1]:g} to vdda (on below vdda - |Vtp|, where the next stage's trip lies: 10 % less ring")
    a("* current than an n/p pair for the same period), the next stage's switch gates, own drains and")
    a(f"* wiring: 8.1 MHz at code 24 at tt.  Each node swings rail to rail while the next stage trips")
    a("* about a third of the way, so the ring draws about 1.9 I_s (5.4 uA at code 24, tt).")
    a("* Power-down parks the chain at 0,1,0,1,0 with small clamps (starve devices off then).")
    for i in range(1, N_STAGES + 1):
        inn = "ring_in" if i == 1 else f"r{i - 1}"
        out = "ring_out" if i == N_STAGES else f"r{i}"
        a(f"* stage {i}")
        a(pmos(f"MRPS{i}", f"ps{i}", "vbpf", "vdda", "vdda", PDIODE))
        a(pmos(f"MRPW{i}", out, inn, f"ps{i}", "vdda", RSWP))
        a(nmos(f"MRNW{i}", out, inn, f"ns{i}", "vssa", RSWN))
        a(nmos(f"MRNS{i}", f"ns{i}", "vbn", "vssa", "vssa", NDIODE))
        a(pmos(f"MRCP{i}", "vdda", out, "vdda", "vdda", CAPP))
        if i % 2 == 1:
            a(nmos(f"MRK{i}", out, "pd", "vssa", "vssa", (0.42, 0.5)))
        else:
            a(pmos(f"MRK{i}", out, "pd_b", "vdda", "vdda", (0.42, 0.5)))
    a(".ends bugosc_core")
    return "\n".join(L) + "\n"


def main():
    text = build()
    out = sys.argv[1] if len(sys.argv) > 1 else OUT
    with open(out, "w") as f:
        f.write(text)


if __name__ == "__main__":
    main()
