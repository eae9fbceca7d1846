# dactap datasheet

dactap locks a line of 16 MCBL elements to one period of a 1.6 to 2.4 GHz input clock and delivers eight phases one eighth of a period apart. Every analog block is a transistor schematic, the control logic `dactap_ctrl` is synthesisable SystemVerilog, and a real-number model of every block, fitted at each corner to short block simulations, runs the logic through calibration and lock where a transistor run cannot reach. Every figure below names the run that made it and says whether it comes from transistors or from the model. No figure comes from an extracted layout: on ASAP7 nothing analog is drawn.

## Operating conditions

| Corner | Models | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 0.70 V | 25 C | nominal |
| ss | slow | 0.665 V | 125 C | +15% |
| ff | fast | 0.735 V | -40 C | -15% |

Every local net carries 0.15 fF of wire load.

## Operation

After reset the logic parks `vctrl` at mid-range, searches the band with `vctrl` parked, centres the choice, checks both ends of the chosen band, pulls `vctrl` to the fast end, flushes the line and releases one edge. The loop then tracks, and the logic declares lock after 64 logic cycles in the lock window. The logic runs on `ck4`, the input clock divided by four.

| Step | State | What the logic does | Input cycles |
|---|---|---|---|
| Park | 1 | `park` on, pump off, start low | 64 |
| Band search | 2 | bits 2, 1 and 0 in turn; each decision is four trials of a flush (3 logic cycles) and a release (5), and reads late on two or more | 384 |
| Centring | 3 | tries band k+1 with `fast` on and keeps it where the line is early | 160 |
| Edge checks | 3 | `slow` on: early moves the band up one; `fast` on: late moves it down one; after a move both repeat; a move past band 0 or 7 sets no band, and a move back starts in the lower band with outside guard set | 320 |
| Start | 4 | pump code from the table, `fast` on with the line flushed, then release with the pump on | 64 |
| Tracking | 5 | counts in-window logic cycles after two synchroniser stages | about 280 |
| Locked | 6 | 64 in-window logic cycles; 4 out-of-window ones clear it | |
| No band | 7 | `park` on, lock never claimed, until enable is written 0 then 1 | |

Each change of pull waits 8 logic cycles before its trials. A start that has not locked 375 logic cycles (1,500 input cycles) after the release counts as a loss of lock. A loss of lock sets the sticky bit and, with auto restart, starts again at park. A write to BAND or PUMP during start, tracking or lock starts again at park, so the loop never resumes at an unchecked delay. When `ckok` falls, `locked` clears, the pump is disabled and the clock-lost bit is set with no clock, and the state machine is held at idle until two `ck4` edges after the clock returns.

A line can fall between two bands, with band k early at its slow level and band k+1 late at its fast level. The edge checks see this as a move up followed by a late read at the fast level, or as a move down followed by an early read at the slow level. Band k still locks below its slow level while the control range lasts, so the logic starts in band k and sets the STATUS bit outside guard. If that start has not locked 375 logic cycles after the release, the logic sets no band instead of a loss of lock. Outside guard clears when a new search starts.

## Registers

Registers are 8 bits wide, written on the rising edge of `ck4` with `we` high and read combinationally.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 manual band, 2 auto restart, 3 manual pump | 0x05 |
| 1 | BAND | 2:0 band in use; the band used in manual-band mode when written | 4 |
| 2 | PUMP | 1:0 pump code in use; the code used in manual-pump mode when written | 2 |
| 3 | STATUS | 0 locked, 1 loss of lock (sticky, write 1 to clear), 2 clock lost (sticky, write 1 to clear), 3 no band, 4 outside guard (the lock lies outside its band's check levels), 7:5 state | |

## Pump code table

The gain per reference cycle is G = Icp Kdl / C, with Kdl the line's delay per volt at the lock point. Kdl grows with the band's capacitance and falls toward the fast end of the control range, where the V-to-I's slope flattens. The logic sets the pump code from the band. The table was chosen by `tools/pump_table.py` over the model fits of the model bench runs `signoff sim signoff/dactap.toml model --corner tt` (and ss, ff; run folders `build/signoff/params-CORNER`, which also made the committed parameter sets). For each band it takes the code with the highest least G between the slow and fast check levels over the three corners, with no G above 0.5 there at any corner. The ceiling of 0.5 is well inside the first-order loop's limit of 1. The line's slope changes about fourfold between the check levels, so a lower ceiling would leave the fast end with still less gain. The control capacitor is 0.2 pF times cfac.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Pump code | 3 | 2 | 2 | 1 | 1 | 1 | 0 | 0 |
| Pump current (uA) | 160 | 120 | 120 | 80 | 80 | 80 | 40 | 40 |
| Least G between the check levels over corners | 0.117 | 0.105 | 0.125 | 0.095 | 0.107 | 0.119 | 0.067 | 0.073 |
| Most G there | 0.457 | 0.412 | 0.489 | 0.375 | 0.420 | 0.468 | 0.262 | 0.287 |

The least G falls below the aim of 0.12 in six bands, at the fast check level, where the line's slope is flattest; that stands on the pending list (`loop_gain_least`).

## Lock from reset, model with the logic

The model bench runs the model with the logic from reset at 1.6, 2.0 and 2.4 GHz. Lock cycles count input cycles from the release of reset to `locked`.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lock from reset at 1.6 GHz (input cycles) | at most 2,000 | 1,256 | 1,256 | 1,116 |
| Lock from reset at 2.0 GHz (input cycles) |  | 1,272 | 1,272 | 1,268 |
| Lock from reset at 2.4 GHz (input cycles) | at most 2,000 | 1,272 | 1,272 | 1,256 |
| Band, pump code, lock vctrl (V) and G at 1.6 GHz | | 6, 0, 0.385, 0.084 | 3, 1, 0.353, 0.133 | 7, 0, 0.234, 0.268 |
| Band, pump code, lock vctrl (V) and G at 2.0 GHz | | 3, 1, 0.285, 0.259 | 1, 2, 0.237, 0.274 | 7, 0, 0.386, 0.091 |
| Band, pump code, lock vctrl (V) and G at 2.4 GHz | | 2, 1, 0.323, 0.173 | 0, 2, 0.231, 0.227 | 5, 1, 0.388, 0.145 |
| Delay fit, rms / worst error an element (ps) | | 0.033 / 0.080 | 0.056 / 0.164 | 0.019 / 0.062 |
| Bench time, stock ngspice (CPU minutes) | | 7.8 | 7.0 | 7.8 |

Runs: `signoff sim signoff/dactap.toml model --corner tt` (and ss, ff), folders `build/signoff/params-CORNER`, model, the three run side by side. These runs were made before band 0's pump code went from 2 to 3 (the table above), so the ss line at 2.4 GHz shows code 2; the other bands' codes are those of the table. The lock time is about 1,270 cycles at every corner and frequency, close to the plan's budget of about 1,230. The model's search chooses from the short line, which runs about 2% faster than the whole line (pending row `short_line_fidelity`): at ff and 2.4 GHz the whole line locks band 5 past the fast check level (mismatch bench), where the edge checks would move to band 4.

### Frequency sweep

`make sweep` runs the model with the logic from reset at every frequency from 1.5 to 2.5 GHz in 1% steps (52 frequencies) at each committed parameter set, and holds lock for 500 cycles after it is claimed.

| Set | Locked | No band | Lock cycles, 1.6 to 2.4 GHz | Bands used | Lock vctrl (V) |
|---|---|---|---|---|---|
| tt | 52 of 52 | none | 1,256 to 1,272 | 2 to 6 | 0.267 to 0.384 |
| ss | 52 of 52 | none | 1,256 to 1,272 | 0 to 3 | 0.183 to 0.361 |
| ff | 52 of 52 | none | 1,116 to 1,280 | 4 to 7 | 0.203 to 0.400 |

Run: `make sweep` (`benches/sweep.py`, 4.8 minutes), model, on the committed parameter sets of this release and the pump code table above. Every lock point lies between the check levels of its corner. The model stands on the short line, so these bands are about 2% optimistic at the fast end (pending row `short_line_fidelity`).

## Loop at 2.4 GHz, transistors

The loop bench presets the band and pump code that the model's search chose at its corner, asserts that the loop deck sets that band and that the band holds T/16 on the short line (`preset_band_check`), sets `vctrl` for a line 20 ps slower than a period, and runs the whole loop on transistors. The model's settling sets the run length: the cycles at which the model settles by the test, a slack as long again as the model's settling (at least 6 cycles), so a transistor loop that settles up to twice as slowly is still measured, and the 24-cycle measuring window (one period of the 100 MHz ripple). The bench fails if the transistor loop has not settled by then. Under supply ripple the mean error keeps drifting by tenths of a picosecond each ripple period for over a hundred cycles, so the settling test cannot hold within a run; the ripple run therefore measures the 24 cycles after the ripple-free model's settling and slack, prints `settle_test = 0`, and leaves out the settling comparison.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Band and pump code, the model's choice |  | 2, 2 | 0, 3 | 5, 1 |
| Band margin around T/16, short line (ps) |  | 2.94 | 2.59 | 2.41 |
| Start error, transistors / model (ps) |  | +23.3 / +20.0 | +25.0 / +20.0 | +20.9 / +20.0 |
| Cycles run; settled by the test at cycle |  | 72; 33 | 84; 60 | 102; 48 |
| Locked | 1 | 1 | 1 | 1 |
| Static phase error (ps) | at most 4 | 0.02 | 1.49 | 0.96 |
| Ripple jitter at the 8th tap, peak to peak (ps) | at most 1 | 0.001 | 0.009 | 0.003 |
| Power (mW) | at most 6 at tt | 3.26 | 2.34 | 4.35 |
| Settling to 10% of the step, transistors / model (ns) |  | 2.50 / 2.58 | 2.81 / 2.27 | 5.36 / 4.83 |
| Model against transistors, settling (%) | at most 20 | 3.3 | 19.0 | 9.8 |
| Worst spacing error in lock, no mismatch (ps) |  | 0.33 | 1.49 | 0.56 |
| Lock `vctrl` (V) |  | 0.330 | 0.243 | 0.403 |
| Bench time, stock ngspice (CPU minutes) |  | 23.3 | 24.2 | 31.5 |

Runs: `benches/dactap_bench.py loop --dev CORNER` on the transistor schematics of this release, `build/dev/loop-tt-s14`, `loop-ss-s15` and `loop-ff-s14`, stock ngspice, time steps of up to 2 ps, with other runs sharing the eight cores; the model rows come from the model run from the same start inside the same bench. The tt and ff runs were made with the slack of the earlier rule (the decay part of the model's test), which their transistor loops did not need; the ss run has the slack of the model's whole settling. The settling time runs from the first compare until the error stays within 10% of the step around its own final mean. The static phase error is that of the detector's inputs, the outputs of the two load dummies. With 20 mV of supply ripple at 100 MHz (the stretch row, limit 3 ps, run at ss in CI) the ripple jitter at the 8th tap is 8.78 ps in the CI run on a clean clone of 09f15a3; a design run with every wire load doubled at tt gave 8.61 ps (`build/signoff/wire-loop-tt`, the wire-load study below), against 18.0 ps at ss on the first cut, so that stretch row is still missed.

![Lock from a 20 ps start error at tt, transistors and model](img/lock_transient.png)

The plot above is made by `tools/plots.py` from the tt loop bench run `build/dev/loop-tt-s14`.

## Real-number model

The model has one SystemVerilog module a block in `model/`, wired as the transistor core in `dactap_core_model`. It runs in Icarus Verilog 13 with a time unit of 1 ps and a precision of 1 fs, so every real-valued delay is kept to the femtosecond, and Icarus also runs the reset test. Verilator was not tried. Figures from it are marked as model figures.

| Module | Equation or rule |
|---|---|
| dactap_bias_model | `ok` rises BIAS_ON after enable |
| dactap_vtoi_model | n(v) = 1 + K1 x + K2 x^2 + K3 x^3 + K4 x^4, x = v - VMID, v held to VLO..VHI, reached through one pole of time constant VTOI_TAU |
| dactap_mcbl_model | d = T0 + Q(band) / n(v), the same for both edges, taken at the edge's entry (transport delay) |
| dactap_inbuf_model | lin = ck and en_line, ref = ck and en_ref, each after INBUF_DELAY |
| dactap_phgen_model, dactap_tapbuf_model | rising set and reset after PHGEN_DELAY, then TAPBUF_DELAY |
| dactap_pfd_model | up rises PFD_DELAY_UP after ref and dn PFD_DELAY_DN after fb; both fall PFD_RESET_DELAY after the later one; clr holds both reset |
| dactap_cp_model | C dv/dt = Iup(v, code) up - Idn(v, code) dn while enabled, each a quadratic in x per code that falls to zero over 0.1 V at the rails; a pull takes v to its level with time constant R C |
| dactap_startctl_model | line opens RELEASE_DELAY after the first falling ck edge with start high, reference ARM_DELAY after the next; the first PFD pulse after the first rising ck edge sets late when it is up |
| dactap_lockdet_model | inwin samples the OR of up and dn WINDOW after its leading edge; ckok falls CKOK_FALL after the last ck edge and rises CKOK_RISE after a returning one |
| dactap_div4_model | ck4 = ck / 4, DIV_DELAY after the ck edge |

The fit script `model/fit.py` writes the parameter package from three block simulations that the model bench makes at its corner through the sign-off netlist: the short-line sweep (every band at five `vctrl` points, with the receiver and one phase path), the pump deck (DC currents at every code and five points, pull levels and resistances, the capacitance on `vctrl` from an AC point, the bias start, and a 10 mV step of `vctrl` into the V-to-I with the gates of all 20 elements on `vpb`), and the timing deck (PFD pulse widths against 17 input skews, the lock window, `ckok`, the start-control enables and the divider). The V-to-I's time constant is the area above its normalised step response. The delay table is factored into a band term and a `vctrl` term by a singular value decomposition, with T0 scanned for the least error, and n(v) is the quartic through the five points. The pump's effective capacitance is the 0.2 pF capacitor plus the gate and junction loads on `vctrl`. The absolute PFD delay (10 ps) is not fitted; only the difference of its two paths is.

Fitted parameters, model bench runs `signoff sim signoff/dactap.toml model --corner tt` (and ss, ff; folders `build/signoff/params-CORNER`), which also made the committed sets `model/params/tt.sv`, `ss.sv` and `ff.sv` (`make params`), on the netlist of this release; the currents and the delays of the phase path are read back from the committed sets:

| Parameter | tt | ss | ff |
|---|---|---|---|
| T0 (ps) | 2.78 | 1.64 | 2.74 |
| Q, band 0 / band 7 (ps) | 15.29 / 41.13 | 21.83 / 59.84 | 11.70 / 28.98 |
| K1 / K2 / K3 / K4 | 1.00 / -3.44 / -1.04 / 34.02 | 0.79 / -2.60 / -1.87 / 22.15 | 1.06 / -4.07 / 0.22 / 42.28 |
| Delay fit, rms / worst error (ps) | 0.033 / 0.080 | 0.056 / 0.164 | 0.019 / 0.062 |
| VTOI_TAU (ps) | 92.8 | 148.8 | 54.1 |
| C_CTRL (fF) | 206.0 | 236.2 | 176.1 |
| Up current at park, codes 0 to 3 (uA) | 40.2 / 80.1 / 119.6 / 158.8 | 38.8 / 77.0 / 114.5 / 151.3 | 38.9 / 77.7 / 116.2 / 154.5 |
| Down current at park, code 2 (uA) | 119.5 | 114.2 | 116.2 |
| Park / fast / slow level (V) | 0.3494 / 0.3862 / 0.1882 | 0.3278 / 0.3648 / 0.1771 | 0.3694 / 0.4067 / 0.1987 |
| Park / fast / slow resistance (kohm) | 5.10 / 5.08 / 4.97 | 6.26 / 6.07 / 5.87 | 4.19 / 4.24 / 4.17 |
| BIAS_ON (ns) | 5.78 | 9.08 | 2.14 |
| INBUF_DELAY (ps) | 18.60 | 23.62 | 15.02 |
| PHGEN_DELAY / TAPBUF_DELAY (ps) | 10.81 / 15.60 | 13.12 / 23.95 | 8.46 / 10.58 |
| PFD_RESET_DELAY / up minus down delay (ps) | 26.80 / -0.76 | 36.29 / -0.77 | 20.70 / -0.76 |
| WINDOW (ps) | 35.24 | 50.68 | 26.97 |
| CKOK_FALL / CKOK_RISE (ps) | 1191 / 70 | 1629 / 95 | 849 / 48 |
| RELEASE_DELAY / ARM_DELAY (ps) | 22.0 / 20.6 | 27.5 / 25.8 | 18.2 / 17.0 |
| DIV_DELAY (ps) | 62.7 | 85.7 | 47.3 |

## Logic bench

The logic bench (`make logic`, bench `logic` in CI) closes the logic around the model at each committed parameter set and checks every case below with assertions; it also runs the logic's unit bench (23 cases with scripted stand-ins) and the reset test in Icarus. Every case checks that `ckok` never falls while the input clock runs, through every flush, and that the pump is never on while a pull is, nor two pulls together.

| Case | Sets | What passes |
|---|---|---|
| Lock from reset at 1.6, 2.0 and 2.4 GHz | tt, ss, ff | lock within 2,000 cycles, outside guard and no band 0, lock held 500 cycles |
| No band below and above the range | tt, ss, ff | 15% beyond the slowest and fastest band's reach: no band flagged, state 7, lock never claimed in 4,000 cycles, lock after enable is written 0 then 1 |
| Line between two bands | tt, ss, ff | every band above band k slowed until band k+1 reads 3% late at its fast level, and the period halfway from band k's slow level to the end of the control range: lock in band k within 2,000 cycles with `vctrl` between 0.15 V and the slow level, outside guard 1, no band 0, lock held 500 cycles |
| Line between two bands, lock past the control range | tt, ss, ff | as above with the period 3% beyond band k's reach: no band and state 7 375 logic cycles after the release, outside guard 1, no loss of lock, lock never claimed over the next 1,000 cycles, outside guard cleared by a new enable |
| Slow end at 1.6 GHz | ss | the edge checks leave a band that holds T/16, and it locks |
| Centring at 2.4 GHz | tt | lock `vctrl` within 35% of the range either side of park |
| Clock stop of 50 ns while locked | tt, ss, ff | `ckok` falls within 5 periods, `locked` and `pump_en` low with `ck4` stopped, clock lost reads 1 while stopped and after the return, write 1 clears it, restart from park and lock again |
| Band write and pump write while locked | tt, ss, ff | restart from park and lock again |
| Quarter-period phase step of the input | tt, ss, ff | lock held and the error back in the window |
| Frequency step from 1.6 to 2.4 GHz while locked | tt, ss, ff | loss of lock, sticky bit, restart from park and lock at 2.4 GHz |
| Start timeout in manual band 7 at 2.4 GHz | tt, ss, ff | loss of lock 375 logic cycles after the release, and a restart |

The bench picks band k from each set's own equations, as the band whose lock case lies nearest the middle of the range: band 2 at tt (1.906 and 1.795 GHz), band 1 at ss (1.827 and 1.744 GHz) and band 4 at ff (1.890 and 1.756 GHz). The slowing is a test hook of the logic testbench (`+slow_above`, `+slow_scale`) and leaves the model itself alone. In every set the line between two bands locks in 1,400 cycles, at 0.171 V at tt, 0.166 V at ss and 0.176 V at ff.

Run `make logic` on the committed sets (model, folder `build/dev/logic`, 2.61 bench minutes): `failures = 0`, `no_band_flagged = 1`, `reset_unknowns = 0`, every case passing at every set and 23 unit cases with no failure. The planted fault that sets the clock-lost bit through the `ck4` synchroniser, applied to a copy of the tree, raises `failures` to 8 (the clock stop case at every set and the unit bench's clock loss case).

## Element delay and band search

The line bench (`make line CORNER=...`, bench `line` in CI) sweeps a short line (dummy, four elements, dummy load, with the tap loads of two phase generators) over every band with `vctrl` at five points from 0.15 V to vdd - 0.15 V, then steps the supply by 20 mV in band 2 at mid-range. It applies the band search's decisions to the table with the check levels that the pump's dividers give (an operating point of the pump), and prints the chosen band and its margin around T/16 at 1.6, 2.0 and 2.4 GHz. The figures below come from design runs of that bench on the transistor schematic, `benches/dactap_bench.py line --dev CORNER --tag=-s14` (runs `build/dev/line-CORNER-s14`), on the netlist of this release.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Fast end, least over bands (ps) | at most 26.0 | 16.66 | 22.11 | 13.10 |
| Slow end, greatest over bands (ps) | at least 39.1 | 59.36 | 75.84 | 46.08 |
| Least overlap of adjacent bands (%) | at least 10 | 58.8 | 32.0 | 72.8 |
| Band and margin around T/16 at 2.4 GHz (ps) | | 2, 2.94 | 0, 2.59 | 5, 2.41 |
| Band and margin at 2.0 GHz (ps) | | 3, 4.86 | 1, 3.57 | 7, 2.99 |
| Band and margin at 1.6 GHz (ps) | | 6, 2.55 | 3, 2.06 | 7, 7.02 |
| Check levels, slow / park / fast (V) | | 0.188 / 0.349 / 0.386 | 0.177 / 0.328 / 0.365 | 0.199 / 0.369 / 0.407 |
| Band 0 at the fast check level / band 7 at the slow check level (ps) | | 17.63 / 55.58 | 23.04 / 73.25 | 14.04 / 41.80 |
| Line delay against supply (ps/mV, 16 elements) | | +0.036 | -0.035 | +0.037 |
| Room at the fast check level (%) | | 5.84 | 4.19 | 7.16 |
| Room at the slow check level (%) | | 5.97 | 3.36 | 8.60 |
| Drift to hold, slowing at the fast end / speeding at the slow end (%) | | 4.94 / 2.36 | 3.03 / 2.35 | 3.08 / 1.82 |
| Bench time, stock ngspice (CPU minutes) | | 6.6 | 6.1 | 6.5 |

Each band's range, fast and slow end of the control range (ps, line bench runs above):

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 16.7-23.8 | 19.6-28.4 | 23.1-33.9 | 26.4-38.9 | 29.4-43.4 | 32.8-48.6 | 36.5-54.2 | 39.9-59.4 |
| ss | 22.1-28.6 | 26.5-34.8 | 31.9-42.0 | 37.0-48.9 | 41.5-54.9 | 46.8-61.8 | 52.4-69.2 | 57.5-75.8 |
| ff | 13.1-20.2 | 15.0-23.7 | 17.3-27.6 | 19.5-31.2 | 21.5-34.6 | 23.6-38.3 | 26.1-42.3 | 28.3-46.1 |

The whole line runs about 2.2% slower than the short line: with no mismatch, the mismatch bench's sixteen elements lock where the short line's delay is 25.47 ps at tt and 25.51 ps at ss against the 26.04 ps of T/16 (runs `build/dev/mismatch-tt-s13` and `-ss-s13`, on the fixed load of 2.15 fF before this release). The cause is not yet found; the short line carries the same tap loads, so the suspects are the states of the phase generators' inputs, which differ when the reset edge comes two elements rather than half a period after the set edge. The model and the line bench stand on the short line, so their band ends and margins are about 2% optimistic at the fast end; the pending row `short_line_fidelity` holds it. The fixed load of 1.65 fF keeps band 0 at ss 9.6% below T/16 at 2.4 GHz at the fast check level, counting the 2.2%, which holds the drift of 3.0% and the spread of the dies in the mismatch bench.

The first cut's line moved by -0.53 ps/mV at tt. The check levels sit at 0.55 vdd (fast, also the start level) and 0.27 vdd (slow), inside the control range by a drift guard: a lock point next to a level must be able to follow the drift of the supply's 5% at a fixed temperature together with a 30 C temperature step without leaving the range. The room at a level is the least over bands of how far the delay can still move from that level to the end of the range. The drift row comes from the drift study (`make drift`, short-line sweeps of bands 0, 3 and 7 at every corner with the supply 5% up and down and the temperature 30 C up and down, design runs made while the slow level was 0.26 vdd, not run again since it moved to 0.27 vdd, which changes no device of the line): every room is larger than the drift it must hold. The logic bench's drift cases lock next to each band's check levels and drift the model's line by these figures: lock holds at every parameter set.

![Element delay against vctrl at every corner, line bench](img/tuning_corners.png)

The plot above is made by `tools/plots.py --line` from the three line bench runs named above.

![Element delay by band at tt, short line on transistors and the fitted model](img/tuning_curves.png)

The plot above is made by `tools/plots.py` from the short-line sweep and the model fit inside the tt loop bench run `build/dev/loop-tt-s14`.

## Phases under mismatch

The mismatch bench (`make mismatch CORNER=...`, bench `mismatch` in CI) runs the receiver, bias, V-to-I, the whole delay line with its phase generators and buffers, the phase detector's inputs and the eight sampler models at 2.4 GHz, with the band the model's search chooses. Each of ten fixed seeds (1 to 10) draws `delvtrand` on every device instance (1,904 draws) from a seeded generator with 20 mV sigma. `vctrl` is held at one level a transient for five periods from the bias point of bias and V-to-I at that level, the phases are read in the period that starts with the first rise of ph0 after 2.5 periods, and the lock error is that of the last line edge of the hold against the reference dummy's output. The levels are bracketed and the phases interpolated where tap 16 rises with the reference dummy's output. A die whose lock lies past a check level is run again in the band that the edge checks move it to, as the search would; where that band has no lock either, the search would set no band for that die, its phases at its lock in the first band are kept, and it is counted in `seeds_no_band`. Runs: `benches/dactap_bench.py mismatch --dev CORNER --tag=-s14` (`build/dev/mismatch-CORNER-s14`), transistors.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Band, model's choice / nominal line's band | | 2 / 2 | 0 / 0 | 5 / 4 |
| Lock `vctrl` with no draws (V) | | 0.343 | 0.248 | 0.303 |
| Spacing error with no draws (ps) | | 0.27 | 0.23 | 0.28 |
| Duty error with no draws (%) | | 0.10 | 0.26 | 0.22 |
| Spacing error, worst over phases and seeds (ps) | at most 4 | 3.51 | 3.40 | 3.27 |
| Duty error, worst over phases and seeds (%) | at most 2 | 0.91 | 1.23 | 0.96 |
| Seeds run in the next band / with no band | | 2 / 0 | 0 / 1 | 0 / 0 |
| Bench time, stock ngspice (CPU minutes) | | 23.1 | 20.7 | 21.4 |

Each seed's band, lock `vctrl` (V), worst spacing error (ps) and worst duty error (%):

| Seed | tt | ss | ff |
|---|---|---|---|
| 1 | 2, 0.370, 2.91, 0.53 | 0, 0.238, 3.12, 0.80 | 4, 0.328, 2.38, 0.67 |
| 2 | 2, 0.284, 1.63, 0.81 | 0, 0.205, 1.96, 1.23 | 4, 0.288, 1.52, 0.58 |
| 3 | 2, 0.294, 2.12, 0.66 | 0, 0.223, 2.29, 1.01 | 4, 0.266, 2.39, 0.96 |
| 4 | 1, 0.270, 3.51, 0.76 | 0, 0.276, 3.40, 0.96 | 4, 0.402, 3.27, 0.77 |
| 5 | 2, 0.352, 2.28, 0.56 | 0, 0.273, 2.30, 1.01 | 4, 0.288, 2.06, 0.53 |
| 6 | 2, 0.273, 1.73, 0.57 | 0, 0.195, 2.13, 0.49 | 4, 0.248, 1.27, 0.53 |
| 7 | 2, 0.258, 2.60, 0.91 | 0 (no band), 0.171, 2.85, 1.15 | 4, 0.227, 2.37, 0.95 |
| 8 | 1, 0.263, 2.06, 0.54 | 0, 0.290, 2.09, 0.59 | 4, 0.355, 2.00, 0.64 |
| 9 | 2, 0.293, 1.86, 0.49 | 0, 0.205, 2.37, 0.47 | 4, 0.292, 1.64, 0.44 |
| 10 | 2, 0.276, 1.49, 0.52 | 0, 0.206, 1.64, 0.38 | 4, 0.239, 1.48, 0.53 |

At ss seed 7's line is about 8% faster than the nominal one: in band 0 it locks at 0.171 V, below the slow check level of 0.177 V, and band 1 does not reach 2.4 GHz at ss (its fast end is 26.55 ps on the short line against T/16 of 26.04 ps). The search would set no band for that die at 2.4 GHz and ss; this stands on the pending list (`band_search_die_spread`). At ff the whole line locks band 5 past the fast check level where the model's short line does not (the 2.2% above), so the bench runs the nominal line and every seed in band 4, as the edge checks would.

The lock error still moves by 0.5 to 0.75 ps a period at the end of a hold (the nominal levels of `build/dev/mismatch-tt-s13` and `-ss-s13`), so the wrap spacing, which takes the whole lock error, carries up to about that much of the settling; a longer hold would cost a period's simulation a level.

![Spacing and duty error of every phase over ten seeds at ss](img/mismatch_seeds.png)

The plot above is made by `tools/plots.py --mismatch` from the ss run named above; the black line is the run with no draws.

One device class drawn at a time (`make classes`, ten seeds, the other classes without draws, run `build/dev/mismatch-tt-classes` at tt, transistors, 81.5 CPU minutes):

| Class drawn | Spacing error, worst (ps) | Duty error, worst (%) | First cut, spacing (ps) |
|---|---|---|---|
| Receiver | 0.91 | 0.16 | |
| MCBL elements | 1.82 | 0.65 | 1.2 to 3.3 |
| Phase generators | 2.02 | 0.43 | 2.5 to 3.5 |
| Phase buffers | 0.99 | 0.34 | 1.6 to 1.8 |

The first cut's figures are those of the design review (C9). The phase generators still lead, then the elements; their sum in quadrature, 3.0 ps, lies near the 3.5 ps worst of the run with every class drawn.

The rising and falling delay of one element, with only the elements drawn (`make elements`, ten seeds, 160 elements, run `build/dev/mismatch-tt-elements14` at tt, transistors): rising sigma 0.76 ps, falling sigma 1.02 ps, sigma of their difference 1.15 ps, mean difference -1.43 ps (17.4 CPU minutes). Every phase is set and reset by rising edges, so the falling spread does not reach the duty cycle (R6).

## Every wire load doubled

No analog block is drawn on ASAP7, so this study stands in for layout: the line, mismatch and loop benches run with every local net's wire load at 0.3 fF instead of 0.15 fF (`make wire CORNER=...`, that is `signoff sim signoff/dactap.toml BENCH --corner CORNER --at cwire=3e-16`, runs `build/signoff/wire-BENCH-CORNER`), transistors, outside CI except the stretch row `double_wire_spacing`, which CI runs at ss. The nominal column of each pair is the design run named in the sections above.

| Figure | tt, 0.15 / 0.3 fF | ss, 0.15 / 0.3 fF | ff, 0.15 / 0.3 fF |
|---|---|---|---|
| Fast end, least over bands (ps) | 16.66 / 18.90 | 22.11 / 25.06 | 13.10 / 14.80 |
| Slow end, greatest over bands (ps) | 59.36 / 60.37 | 75.84 / 76.98 | 46.08 / 46.92 |
| Least overlap of adjacent bands (%) | 58.8 / 63.1 | 32.0 / 39.3 | 72.8 / 75.3 |
| Band and margin around T/16 at 2.4 GHz (ps) | 2, 2.94 / 1, 4.50 | 0, 2.59 / no band | 5, 2.41 / 4, 3.17 |
| Band and margin at 1.6 GHz (ps) | 6, 2.55 / 5, 4.80 | 3, 2.06 / 2, 4.70 | 7, 7.02 / 7, 7.86 |
| Room at the fast / slow check level (%) | 5.84, 5.97 / 5.63, 5.91 | 4.19, 3.36 / 4.00, 3.32 | 7.16, 8.60 / 7.03, 8.63 |
| Spacing error, worst over ten seeds (ps) | 3.51 / 3.46 | 3.40 / no lock | 3.27 / 3.43 |
| Duty error, worst over ten seeds (%) | 0.91 / 0.89 | 1.23 / no lock | 0.96 / 0.92 |
| Static phase error in the loop (ps) | 0.02 / 0.97 | 1.49 / no band | 0.96 / 0.31 |
| Settling, transistors (ns); cycles to settle by the test | 2.50; 33 / 2.11; 30 | 2.81; 60 / no band | 5.36; 48 / 3.79; 42 |
| Power (mW) | 3.26 / 3.05 | 2.34 / no band | 4.35 / 4.25 |

With every wire load doubled the line slows by about 13% at its fast end (band 0 at tt, 18.90 against 16.66 ps), and the slow end hardly moves, because the band capacitors dwarf the wire there. At tt and ff the search then takes one band lower and the margins grow; spacing and duty move by less than 0.2 ps and 0.1%, while the static phase error grows from 0.02 to 0.97 ps at tt and falls from 0.96 to 0.31 ps at ff; neither change was traced to its cause. At ss the line no longer reaches 2.4 GHz at the fast check level: the line bench finds no band at 2.4 GHz (band 0 is 25.06 ps at the range's fast end, against 26.04 ps of T/16, but slower than T/16 at the fast check level), the mismatch bench's line with no draws was still 0.85 ps from lock at 0.409 V in band 0 after five levels, past the fast check level of 0.365 V, where its search of that run stopped, and the loop bench stops at the model's search, which finds no lock at 2.4 GHz. A layout must therefore hold the wire of the line's nets near 0.15 fF, or the fixed load come down further at the cost of the node capacitance that the random jitter rests on; this stands in `signoff/pending` as `wire_load_ss`. The ripple run at tt with the doubled wire gave 8.61 ps of ripple jitter at the 8th tap (stretch row, limit 3 ps).

## Start control

The start bench (`make bench-start`) sets the line delay between the dummy element and element 16 to 0.3, 0.9, 1.1, 1.9 and 2.5 T with an ideal bench delay, and runs two trials at each, the second after a flush with edges still in the line. The phase detector takes the outputs of the two load dummies, as in the core. Every `late` flag and every first pump pulse is right (`start_errors = 0`, transistors) at tt, ss and ff in the CI run on a clean clone of 09f15a3 (3.0, 3.0 and 3.6 CPU minutes, steps of up to 2 ps). The planted start-control fault (the reference enabled on the release) gives `start_errors = 8` at tt on a patched copy, and CI catches it.


## Blocks

Block figures come from each block's own bench on its transistor schematic; the block notes in `doc/blocks/` hold the full tables and what was not run. The rows of the V-to-I, the phgen and the tapbuf come from their block benches on earlier versions of those cells (the first cut's V-to-I, the phgen and tapbuf before their split) and were not run again on this release; the line, mismatch and loop benches above run them as they are now.

| Block | Figure at tt | Source |
|---|---|---|
| dactap_bias | 10.07 uA reference, 15.0 uW, starts in 9.0 ns | bias bench |
| dactap_vtoi | element current 96.4 uA at 0.15 V to 141.4 uA at 0.55 V, 599 uW | V-to-I bench |
| dactap_pfd | gain 1.03, pulse 26.8 ps, no dead zone at +-5 ps, 12.9 uW | PFD bench |
| dactap_cp | 117.9 uA up and 117.8 uA down at 0.35 V (code 2), worst mismatch 1.2%, 134.5 uW | pump bench, run before the dummy buffer's tails were widened and not run again; the loop's power at tt rose from 3.11 to 3.18 mW with them (loop bench runs) |
| dactap_startctl | enables within 21 ps of the falling clock edge, 1.7 uW | start-control bench |
| dactap_lockdet | window 34.9 ps, `ckok` falls 1.19 ns after the clock stops (150 kohm presence resistors) | lock-detector bench, rerun at tt only |
| dactap_inbuf | 18.98 ps on both paths, 0.00 ps skew, 7.2 uW | receiver bench |
| dactap_phgen | 23.5 ps set and reset delays, duty 50.02%, 10.4 uW | phase-combiner bench |
| dactap_tapbuf | 21.8 ps delay, 22.3 ps rise on the sampler, 15.8 uW | buffer bench |
| dactap_div4 | divides by 4 at 1.6, 2.4 and 3.0 GHz, 49.9% duty, 6.4 uW | divider bench |

## Not yet covered

The jitter budget from device noise (and so the random jitter row and the plot of phase noise by source), the logic's flow through the stock OpenROAD flow, the missing-pulse guard and the crossings of corners are not built. At ss and 2.4 GHz one die of ten in the mismatch bench would find no band, and with every wire load doubled no band reaches 2.4 GHz at ss. The short line that the line bench and the model's fit use runs about 2% faster than the whole line, and the drift study was not run again on the line of this release. The benches of CI take more than the plan's 200 CPU minutes. Each of these stands on the pending list, `signoff/pending`, which CI prints.
