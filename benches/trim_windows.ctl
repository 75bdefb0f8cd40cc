* trim_windows.ctl: runs trim codes one after another, each in a transient of its own, measures
* the ring frequency of each, and (in search mode) finds the 8 MHz code, the trim code whose
* frequency is nearest 8.00 MHz. Hand-written. A bench includes it between two of its control
* blocks. Each code runs in its own transient rather than stepping from the previous code: a code
* step kicks the mirror's gate line (each unit's switch moves charge on it), and its recovery
* biased a window read 2.5 us after the step by 0.7 % against the steady state.
* The bench sets, before it:
*   set tw_clk = NODE     the ring clock, for example clk_ring or xdut.clk_ring
*   let tw_run = T        settling time from t = 0 (s)
*   let tw_meas = T       measuring time after it (s): the frequency is the mean over the whole
*                         periods that fit in it; a window with fewer than three whole periods
*                         (a slow or broken ring: fewer than five rises) is run again four times as long, at most three
*                         times, so that a slow ring gives its frequency rather than stopping
*   let tw_vhi = V        trim high level during the windows (the supply); the clock is read at
*                         half of it
*   let tw_vset = V       trim high level left on the pins afterwards
*   let tw_search = 1     search mode; or 0, with the codes to measure in tw_codes (up to 8)
*                         and their count in tw_n
*   set tw_high = NODE    optional: a node that must stay above half of tw_vhi in every window
*                         (bias_ok: a window with the start-up precharge still on is an error)
* and drives the trim pins from PWL sources vtrim0 .. vtrim5 (through their source resistance).
* Each code's transient starts from the circuit's operating point with that code on the pins, so
* a bench may either release power-down at the start of each transient (a start-up) or hold it
* released from t = 0 (the window then starts from the bias's DC solution, and the bench gives
* the ring a kick to leave its metastable point). Either way a window whose halves differ in
* mean period by more than 0.3 % has not settled, and stops the run with an error.
* Search mode: the bench first sets the circuit to 27 C and 1.8 V, where the code is defined (at
* the corner's process, R and C). It runs code 24 first; the design's law f ~ (32 + code) gives
* an estimate of the crossing of 8.00 MHz (within a code when the law holds). It then runs that
* code, the centre, and its neighbour on the side of 8.00 MHz (above it if the centre is below
* 8.00 MHz, else below). If 8.00 MHz lies between the two, the nearer of them is the 8 MHz code
* (ties go to the lower code); if not, the secant through the two gives a new centre, at least one
* code further on, and the same follows; not bracketed after eight codes is an error. A code
* already run in this search is not run again: its frequency from its own window is used (the
* same circuit, sample, code and window give the same figure). The ends stand for themselves: a
* centre of 63 below 8.00 MHz, or of 0 above it, is the 8 MHz code. It leaves code8 (the 8 MHz
* code), f8_mhz (its frequency) and the pins at code8.
* List mode: it leaves tw_f (Hz, one a code) and the pins at the last code.
* The pins' level in the windows is tw_vhi; afterwards tw_vset.
* Either way it leaves tw_ta and tw_tb, the measuring interval, and the last code's transient as
* the current plot. A window whose frequency can't be measured stops the run with
* an error (a check that can't run fails).
* Vectors that must outlive a transient live in the constants plot, so they are made there first.
.control
setplot const
let tw_target = 8.0e6
let tw_th = tw_vhi / 2
let tw_f = vector(8)
let tw_pass = 0
let tw_done = 0
let tw_hold = 0
let tw_ta = 0
let tw_tb = 0
let tw_cached = 0
let tw_nrun = 0
if tw_search eq 1
  let tw_codes = vector(8)
  let tw_n = 1
  let tw_codes[0] = 24
  let code8 = -1
  let f8_mhz = -1
  * the search's own state: each code's frequency once run (0: not run), the stage (1: the centre
  * next, 2: its neighbour next), the centre and its neighbour with their frequencies
  let tw_seen = vector(64) * 0
  let tw_stage = 1
  let tw_c = 0
  let tw_fc = 0
  let tw_nb = 0
  let tw_fn = 0
  let tw_slope = 0
  let tw_fb = 0
end
while tw_done eq 0
  let tw_i = 0
  while tw_i lt tw_n
    * ---- one code: the pins held from t = 0, a start-up out of power-down, then measured ----
    let tw_hold = tw_codes[tw_i]
    let tw_cached = 0
    if tw_search eq 1
      if tw_seen[tw_hold] gt 0
        let tw_cached = 1
      end
    end
    if tw_cached eq 1
      * run before in this search: its frequency from that window
      let tw_f[tw_i] = tw_seen[tw_hold]
    else
      let tw_p = vector(2)
      let tw_p[1] = tw_vhi * (floor(tw_hold / 1) - 2 * floor(tw_hold / 2))
      alter @vtrim0[pwl] = tw_p
      let tw_p[1] = tw_vhi * (floor(tw_hold / 2) - 2 * floor(tw_hold / 4))
      alter @vtrim1[pwl] = tw_p
      let tw_p[1] = tw_vhi * (floor(tw_hold / 4) - 2 * floor(tw_hold / 8))
      alter @vtrim2[pwl] = tw_p
      let tw_p[1] = tw_vhi * (floor(tw_hold / 8) - 2 * floor(tw_hold / 16))
      alter @vtrim3[pwl] = tw_p
      let tw_p[1] = tw_vhi * (floor(tw_hold / 16) - 2 * floor(tw_hold / 32))
      alter @vtrim4[pwl] = tw_p
      let tw_p[1] = tw_vhi * (floor(tw_hold / 32) - 2 * floor(tw_hold / 64))
      alter @vtrim5[pwl] = tw_p
      let tw_ta = tw_run
      let tw_len = tw_meas
      let tw_ext = 0
      let tw_nr = 0
      while tw_nr lt 5
        let tw_tb = tw_run + tw_len
        tran 1n $&tw_tb
        * ---- rising crossings of the clock after tw_run, counted on the record's own points ----
        let tw_up = v($tw_clk) gt tw_th
        let tw_tm = time
        let tw_len_n = length(tw_up)
        let tw_up = tw_up[1,tw_len_n - 1] - tw_up[0,tw_len_n - 2]
        let tw_nr = mean((tw_up gt 0) * (tw_tm[1,tw_len_n - 1] gt tw_ta)) * (tw_len_n - 1)
        if tw_nr lt 5
          * a slow ring (a broken one too) is measured, not refused: the window grows fourfold, at
          * most three times (64 times its length), until it holds five rises (the count below
          * needs four whole periods after the first rise, however the window's end falls)
          if tw_ext ge 3
            if tw_nr lt 2
              echo "trim_windows: error: no two clock edges on $tw_clk for code $&tw_hold"
            else
              echo "trim_windows: error: fewer than three whole periods in the window for code $&tw_hold"
            end
            quit 1
          end
          let tw_len = 4 * tw_len
          let tw_ext = tw_ext + 1
          echo "trim_windows: code $&tw_hold: $&tw_nr clock rises in the window; lengthened to $&tw_len s"
        end
      end
      * ---- frequency: the first rise after tw_run, then as many whole periods as fit ----
      let tw_r1 = -1
      let tw_r2 = -1
      meas tran tw_r1 when v($tw_clk)=$&tw_th rise=1 from=$&tw_ta to=$&tw_tb
      meas tran tw_r2 when v($tw_clk)=$&tw_th rise=2 from=$&tw_ta to=$&tw_tb
      if tw_r2 lt 0
        echo "trim_windows: error: no two clock edges on $tw_clk for code $&tw_hold"
        quit 1
      end
      let tw_np = floor((tw_tb - tw_r1) / (tw_r2 - tw_r1))
      let tw_rn = tw_r2
      if tw_np gt 2
        let tw_rn = -1
        meas tran tw_rn when v($tw_clk)=$&tw_th rise=$&tw_np from=$&tw_ta to=$&tw_tb
        if tw_rn lt 0
          echo "trim_windows: error: edge count failed for code $&tw_hold"
          quit 1
        end
      else
        let tw_np = 2
      end
      let tw_f[tw_i] = (tw_np - 1) / (tw_rn - tw_r1)
      let tw_fm = tw_f[tw_i] / 1e6
      * ---- settled: the mean period of the window's first half of whole periods equals that of
      * its second half within 0.3 % (single periods scatter by up to 0.3 % peak to peak with the
      * simulator's time step, seen at ss, 27 C: so halves, not single periods) ----
      if tw_np lt 4
        echo "trim_windows: error: fewer than three whole periods in the window for code $&tw_hold"
        quit 1
      end
      let tw_h = floor((tw_np - 1) / 2)
      let tw_ra = -1
      let tw_rb = -1
      let tw_k = 1 + tw_h
      meas tran tw_ra when v($tw_clk)=$&tw_th rise=$&tw_k from=$&tw_ta to=$&tw_tb
      let tw_k = tw_np - tw_h
      meas tran tw_rb when v($tw_clk)=$&tw_th rise=$&tw_k from=$&tw_ta to=$&tw_tb
      if (tw_ra lt 0) or (tw_rb lt 0)
        echo "trim_windows: error: half-window edges not found for code $&tw_hold"
        quit 1
      end
      let tw_dp = 100 * abs((tw_rn - tw_rb) / (tw_ra - tw_r1) - 1)
      if tw_dp gt 0.3
        echo "trim_windows: error: code $&tw_hold not settled: the window's halves differ by $&tw_dp %"
        quit 1
      end
      * ---- optional: a node that must stay high through the window (set tw_high = NODE) ----
      if $?tw_high
        let tw_hmin = 0
        meas tran tw_hmin min v($tw_high) from=$&tw_ta to=$&tw_tb
        if tw_hmin lt tw_th
          echo "trim_windows: error: $tw_high fell to $&tw_hmin V in the window for code $&tw_hold"
          quit 1
        end
      end
      echo "trim_windows: code $&tw_hold f_mhz $&tw_fm settle_pct $&tw_dp"
      let tw_nrun = tw_nrun + 1
      if tw_search eq 1
        let tw_seen[tw_hold] = tw_f[tw_i]
      end
    end
    let tw_i = tw_i + 1
  end
  * ---- next pass ----
  if tw_search eq 0
    let tw_done = 1
  else
  if tw_pass eq 0
    * f ~ (32 + code): the centre for 8.00 MHz from code 24 alone
    let tw_c = floor(56 * tw_target / tw_f[0] - 32 + 0.5)
    if tw_c lt 0
      let tw_c = 0
    end
    if tw_c gt 63
      let tw_c = 63
    end
    let tw_stage = 1
  else
  if tw_stage eq 1
    * the centre has run: its neighbour on the side of 8.00 MHz next, unless the centre is the end
    * on that side
    let tw_fc = tw_f[0]
    if tw_fc lt tw_target
      let tw_nb = tw_c + 1
    else
      let tw_nb = tw_c - 1
    end
    if (tw_nb lt 0) or (tw_nb gt 63)
      let code8 = tw_c
      let f8_mhz = tw_fc / 1e6
      let tw_done = 1
    end
    let tw_stage = 2
  else
    let tw_fn = tw_f[0]
    if (tw_fn lt tw_target) ne (tw_fc lt tw_target)
      * 8.00 MHz between the centre and its neighbour: the nearer; ties go to the lower code
      let code8 = tw_c
      let tw_fb = tw_fc
      if abs(tw_fn - tw_target) lt abs(tw_fc - tw_target)
        let code8 = tw_nb
        let tw_fb = tw_fn
      end
      if (abs(tw_fn - tw_target) eq abs(tw_fc - tw_target)) and (tw_nb lt tw_c)
        let code8 = tw_nb
        let tw_fb = tw_fn
      end
      let f8_mhz = tw_fb / 1e6
      let tw_done = 1
    else
      if (tw_nb eq 0) or (tw_nb eq 63)
        * beyond the end of the range: the end
        let code8 = tw_nb
        let f8_mhz = tw_fn / 1e6
        let tw_done = 1
      else
        if tw_pass ge 8
          echo "trim_windows: error: 8.00 MHz not bracketed after 8 codes (last code $&tw_nb)"
          quit 1
        end
        * the secant through the two, at least one code beyond the neighbour, inside 0..63
        let tw_slope = (tw_fn - tw_fc) / (tw_nb - tw_c)
        let tw_c = tw_nb
        if tw_slope gt 0
          let tw_c = floor(tw_nb + (tw_target - tw_fn) / tw_slope + 0.5)
        end
        if (tw_fn lt tw_target) and (tw_c le tw_nb)
          let tw_c = tw_nb + 1
        end
        if (tw_fn ge tw_target) and (tw_c ge tw_nb)
          let tw_c = tw_nb - 1
        end
        if tw_c lt 0
          let tw_c = 0
        end
        if tw_c gt 63
          let tw_c = 63
        end
        let tw_stage = 1
      end
    end
  end
  end
  if tw_done eq 0
    * one code next: the centre (stage 1) or its neighbour (stage 2)
    let tw_n = 1
    let tw_codes[0] = tw_c
    if tw_stage eq 2
      let tw_codes[0] = tw_nb
    end
    let tw_pass = tw_pass + 1
  end
  end
end
if tw_search eq 0
  let tw_hold = tw_codes[tw_n - 1]
else
  let tw_hold = code8
  echo "trim_windows: code8 $&code8 f8_mhz $&f8_mhz from $&tw_nrun windows"
end
* ---- leave the pins at code8 (list mode: the last code), at the level the bench runs at ----
let tw_p = vector(2)
let tw_p[1] = tw_vset * (floor(tw_hold / 1) - 2 * floor(tw_hold / 2))
alter @vtrim0[pwl] = tw_p
let tw_p[1] = tw_vset * (floor(tw_hold / 2) - 2 * floor(tw_hold / 4))
alter @vtrim1[pwl] = tw_p
let tw_p[1] = tw_vset * (floor(tw_hold / 4) - 2 * floor(tw_hold / 8))
alter @vtrim2[pwl] = tw_p
let tw_p[1] = tw_vset * (floor(tw_hold / 8) - 2 * floor(tw_hold / 16))
alter @vtrim3[pwl] = tw_p
let tw_p[1] = tw_vset * (floor(tw_hold / 16) - 2 * floor(tw_hold / 32))
alter @vtrim4[pwl] = tw_p
let tw_p[1] = tw_vset * (floor(tw_hold / 32) - 2 * floor(tw_hold / 64))
alter @vtrim5[pwl] = tw_p
.endc
