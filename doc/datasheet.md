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
| Edge checks | 3 | `slow` on: early moves the band up one; `fast` on: late moves it down one; after a move both repeat; a move past band 0 or 7, or back, sets no band | 320 |
| Start | 4 | pump code from the table, `fast` on with the line flushed, then release with the pump on | 64 |
| Tracking | 5 | counts in-window logic cycles after two synchroniser stages | about 280 |
| Locked | 6 | 64 in-window logic cycles; 4 out-of-window ones clear it | |
| No band | 7 | `park` on, lock never claimed, until enable is written 0 then 1 | |

Each change of pull waits 8 logic cycles before its trials. A start that has not locked 375 logic cycles (1,500 input cycles) after the release counts as a loss of lock. A loss of lock sets the sticky bit and, with auto restart, starts again at park. A write to BAND or PUMP during start, tracking or lock starts again at park, so the loop never resumes at an unchecked delay. When `ckok` falls, `locked` clears, the pump is disabled and the clock-lost bit is set with no clock, and the state machine is held at idle until two `ck4` edges after the clock returns.

## Registers

Registers are 8 bits wide, written on the rising edge of `ck4` with `we` high and read combinationally.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 manual band, 2 auto restart, 3 manual pump | 0x05 |
| 1 | BAND | 2:0 band in use; the band used in manual-band mode when written | 4 |
| 2 | PUMP | 1:0 pump code in use; the code used in manual-pump mode when written | 2 |
| 3 | STATUS | 0 locked, 1 loss of lock (sticky, write 1 to clear), 2 clock lost (sticky, write 1 to clear), 3 no band, 4 search done, 7:5 state | |

## Pump code table

The gain per reference cycle is G = Icp Kdl / C, with Kdl the line's delay per volt at the lock point. Kdl grows with the band's capacitance and is largest near mid-range, where the V-to-I's slope is steepest. The logic sets the pump code from the band, and the table was chosen by `tools/pump_table.py` over the model fits of the model bench runs `signoff sim signoff/dactap.toml model --corner tt` (and ss, ff): for each band, the code with the highest least G at park over the three corners, with no G above 0.4 within 35% of the control range either side of park. The ceiling of 0.4 stands above the plan's 0.3 so that the slowest corners settle within a loop run that the stock ngspice finishes in under 30 minutes, and it is well inside the first-order loop's limit of 1. The control capacitor is 0.2 pF times cfac.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Pump code | 3 | 3 | 3 | 3 | 2 | 2 | 1 | 1 |
| Pump current (uA) | 160 | 160 | 160 | 160 | 120 | 120 | 80 | 80 |
| Least G at park over corners | 0.18 | 0.22 | 0.27 | 0.30 | 0.27 | 0.30 | 0.23 | 0.25 |

## Lock from reset, model with the logic

The model bench runs the model with the logic from reset at 1.6, 2.0 and 2.4 GHz. Lock cycles count input cycles from the release of reset to `locked`.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lock from reset at 1.6 GHz (input cycles) | at most 2,000 | 1,272 | 1,256 | 1,116 |
| Lock from reset at 2.0 GHz (input cycles) |  | 1,272 | 1,272 | 1,280 |
| Lock from reset at 2.4 GHz (input cycles) | at most 2,000 | 1,272 | 1,276 | 1,276 |
| Band, pump code, lock vctrl (V) and G at 1.6 GHz | | 5, 2, 0.373, 0.314 | 3, 3, 0.498, 0.074 | 7, 1, 0.242, 0.286 |
| Band, pump code, lock vctrl (V) and G at 2.0 GHz | | 3, 3, 0.324, 0.366 | 1, 3, 0.274, 0.244 | 7, 1, 0.460, 0.155 |
| Band, pump code, lock vctrl (V) and G at 2.4 GHz | | 2, 3, 0.370, 0.272 | 0, 3, 0.267, 0.202 | 5, 2, 0.453, 0.197 |
| Delay fit, rms / worst error an element (ps) | | 0.026 / 0.067 | 0.058 / 0.153 | 0.019 / 0.047 |
| Bench time, stock ngspice (minutes) | | 3.1 | 3.0 | 3.1 |

Runs: `signoff sim signoff/dactap.toml model --corner tt` (and ss, ff), model, the three run side by side. The lock time is about 1,270 cycles at every corner and frequency, and the plan's budget of about 1,230 is close to it. At ss and 1.6 GHz the centring step keeps band 3, whose fast end is 0.11 ps an element below T/16, because the fast check level sits at the end of the control range. The lock point is then at 0.498 V with G = 0.074, below the table's aim of 0.12. A drift guard on the check levels and a wider band overlap are the cure, and they belong to the line's redesign (pending rows `loop_gain_least` and `band_search_drift`).

### Frequency sweep

`make sweep` runs the model with the logic from reset at every frequency from 1.5 to 2.5 GHz in 1% steps (52 frequencies) at each committed parameter set, and holds lock for 500 cycles after it is claimed.

| Set | Locked | No band | Lock cycles, 1.6 to 2.4 GHz | Bands used | Lock vctrl from park, share of the range |
|---|---|---|---|---|---|
| tt | 52 of 52 | none | 1,256 to 1,272 | 2 to 6 | -11% to +44% |
| ss | 52 of 52 | none | 1,256 to 1,276 | 0 to 3 | -41% to +40% |
| ff | 52 of 52 | none | 1,116 to 1,280 | 4 to 7 | -46% to +28% |

Run: `make sweep` (`benches/sweep.py`), model, parameter sets `model/params/*.sv`. Lock points beyond 35% of the range from park come from the check levels at the range ends, as at ss and 1.6 GHz above.

## Loop at 2.4 GHz, transistors

The loop bench presets the band and pump code that the model's search chose at its corner, asserts that the loop deck sets that band and that the band holds T/16 on the short line (`preset_band_check`), sets `vctrl` for a line 20 ps slower than a period, and runs the whole loop on transistors. The model's settling sets the run length: the cycles at which the model settles by the test, a slack as long as the decay part of the test (the cycles past its first two windows, at least 6), and the 40-cycle measuring window. The bench fails if the transistor loop has not settled by then. Under supply ripple the mean error keeps drifting by tenths of a picosecond each ripple period for over a hundred cycles, so the settling test cannot hold within a run; the ripple run therefore measures the 40 cycles after the ripple-free model's settling and slack, prints `settle_test = 0`, and leaves out the settling comparison.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Band and pump code, the model's choice |  | 2, 3 | 0, 3 | 5, 2 |
| Band margin around T/16, short line (ps) |  | 2.35 | 1.95 | 1.50 |
| Start error, transistors / model (ps) |  | +19.0 / +20.0 | +17.0 / +20.0 | +19.4 / +20.0 |
| Cycles run; settled by the test at cycle |  | 87; 30 | 101; 60 | 101; 35 |
| Locked | 1 | 1 | 1 | 1 |
| Static phase error (ps) | at most 4 | 0.35 | 1.33 | 1.21 |
| Ripple jitter at the 8th tap, peak to peak (ps) | at most 1 | 0.000 | 0.008 | 0.001 |
| Power (mW) | at most 6 at tt | 3.18 | 2.29 | 4.37 |
| Settling to 10% of the step, transistors / model (ns) |  | 2.30 / 2.48 | 5.77 / 4.07 | 3.01 / 3.57 |
| Model against transistors, settling (%) | at most 20 | 7.8 | 29.4 | 18.5 |
| Worst spacing error in lock, no mismatch (ps) |  | 0.84 | 0.45 | 1.45 |
| Bench time, stock ngspice (minutes) |  | 14.5 | 15.7 | 16.0 |

Run: `signoff run signoff/dactap.toml` on a clean clone of commit 7809ef3, loop bench at tt, ss and ff, transistors, stock ngspice, time steps of up to 2 ps, with the other benches sharing the eight cores; the model rows come from the model run from the same start inside the same bench. The settling time runs from the first compare until the error stays within 10% of the step around its own final mean. The model's static offset differs from the transistors' because the model's PFD has one offset fitted at its pins and no path skew, which the settling figure does not see. With 20 mV of supply ripple at 100 MHz at ss (the stretch row, limit 3 ps), the same run gives 18.0 ps of ripple jitter at the 8th tap (the first cut gave 20.4 ps), so that stretch row is missed until the V-to-I no longer follows the supply (C3).

![Lock from a 20 ps start error at tt, transistors and model](img/lock_transient.png)

The plot above is made by `tools/plots.py` from the tt loop bench run of the same `signoff run`.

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

Fitted parameters, model bench runs `signoff sim signoff/dactap.toml model --corner tt` (and ss, ff), which also made the committed sets `model/params/tt.sv`, `ss.sv` and `ff.sv` (`make params`):

| Parameter | tt | ss | ff |
|---|---|---|---|
| T0 (ps) | 2.20 | 0.43 | 2.44 |
| Q, band 0 / band 7 (ps) | 16.37 / 46.52 | 24.25 / 68.27 | 11.66 / 31.40 |
| K1 / K2 / K3 / K4 | 0.98 / -0.81 / -5.70 / 6.37 | 0.73 / -0.81 / -4.81 / 7.19 | 1.12 / -0.94 / -5.96 / 8.79 |
| Delay fit, rms / worst error (ps) | 0.026 / 0.067 | 0.058 / 0.153 | 0.019 / 0.047 |
| VTOI_TAU (ps) | 120.1 | 176.6 | 78.2 |
| C_CTRL (fF) | 205.8 | 235.9 | 175.9 |
| Up current at park, codes 0 to 3 (uA) | 40.2 / 80.1 / 119.6 / 158.8 | 38.9 / 77.1 / 114.7 / 151.6 | 38.9 / 77.6 / 116.1 / 154.4 |
| Down current at park, code 2 (uA) | 119.6 | 114.6 | 116.1 |
| Park / fast / slow level (V) | 0.3494 / 0.5510 / 0.1495 | 0.3279 / 0.5222 / 0.1406 | 0.3694 / 0.5793 / 0.1580 |
| Park / fast / slow resistance (kohm) | 5.10 / 5.05 / 5.04 | 6.26 / 6.04 / 5.96 | 4.19 / 4.21 / 4.23 |
| BIAS_ON (ns) | 6.11 | 9.37 | 2.70 |
| INBUF_DELAY (ps) | 18.60 | 23.62 | 15.02 |
| PHGEN_DELAY / TAPBUF_DELAY (ps) | 25.36 / 19.43 | 34.34 / 28.83 | 19.10 / 13.69 |
| PFD_RESET_DELAY / up minus down delay (ps) | 26.81 / -0.75 | 36.31 / -0.77 | 20.65 / -0.78 |
| WINDOW (ps) | 35.25 | 49.92 | 26.77 |
| CKOK_FALL / CKOK_RISE (ps) | 1191 / 70 | 1629 / 95 | 849 / 48 |
| RELEASE_DELAY / ARM_DELAY (ps) | 22.0 / 20.6 | 27.5 / 25.8 | 18.2 / 17.0 |
| DIV_DELAY (ps) | 62.7 | 85.7 | 47.3 |

## Logic bench

The logic bench (`make logic`, bench `logic` in CI) closes the logic around the model at each committed parameter set and checks every case below with assertions; it also runs the logic's unit bench (19 cases with scripted stand-ins) and the reset test in Icarus. Every case checks that `ckok` never falls while the input clock runs, through every flush, and that the pump is never on while a pull is, nor two pulls together.

| Case | Sets | What passes |
|---|---|---|
| Lock from reset at 1.6, 2.0 and 2.4 GHz | tt, ss, ff | lock within 2,000 cycles, search done, lock held 500 cycles |
| No band below and above the range | tt, ss, ff | 15% beyond the slowest and fastest band's reach: no band flagged, state 7, lock never claimed in 4,000 cycles, lock after enable is written 0 then 1 |
| Slow end at 1.6 GHz | ss | the edge checks leave a band that holds T/16, and it locks |
| Centring at 2.4 GHz | tt | lock `vctrl` within 35% of the range either side of park |
| Clock stop of 50 ns while locked | tt, ss, ff | `ckok` falls within 5 periods, `locked` and `pump_en` low with `ck4` stopped, clock lost reads 1 while stopped and after the return, write 1 clears it, restart from park and lock again |
| Band write and pump write while locked | tt, ss, ff | restart from park and lock again |
| Quarter-period phase step of the input | tt, ss, ff | lock held and the error back in the window |
| Frequency step from 1.6 to 2.4 GHz while locked | tt, ss, ff | loss of lock, sticky bit, restart from park and lock at 2.4 GHz |
| Start timeout in manual band 7 at 2.4 GHz | tt, ss, ff | loss of lock 375 logic cycles after the release, and a restart |

Run `make logic` on the committed sets: `failures = 0`, `no_band_flagged = 1`, `reset_unknowns = 0`. A planted fault that sets the clock-lost bit through the `ck4` synchroniser raises `failures` to 12.

## Element delay and band search

The line bench (`make line CORNER=...`) sweeps a short line (dummy, four elements, dummy load, with the tap loads of two phase generators) over every band with `vctrl` at five points from 0.15 V to vdd - 0.15 V, then steps the supply by 20 mV in band 2 at mid-range. It applies the band search's decisions to the table with the check levels that the pump's dividers give, and prints the chosen band and its margin around T/16 at 1.6, 2.0 and 2.4 GHz. The figures below come from design runs of that bench on the transistor schematic (`benches/dactap_bench.py line --dev CORNER`, runs `build/dev/line-CORNER-d`), with the slow check level at 0.26 vdd; it is 0.27 vdd now, which moves only the level and room figures. The bench has not yet run under sign-off on this netlist.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Fast end, least over bands (ps) | at most 26.0 | 18.51 | 24.93 | 14.32 |
| Slow end, greatest over bands (ps) | at least 39.1 | 59.82 | 76.51 | 46.39 |
| Least overlap of adjacent bands (%) | at least 10 | 65.2 | 43.0 | 76.5 |
| Band and margin around T/16 at 2.4 GHz (ps) | | 1, 4.73 | 0, 1.11 | 4, 3.87 |
| Band and margin at 2.0 GHz (ps) | | 3, 3.58 | 1, 2.04 | 7, 2.77 |
| Band and margin at 1.6 GHz (ps) | | 5, 5.44 | 2, 4.83 | 7, 7.33 |
| Line delay against supply (ps/mV, 16 elements) | | +0.047 | -0.024 | +0.043 |
| Room at the fast check level (%) | | 6.07 | 4.27 | 7.66 |

The first cut's line moved by -0.53 ps/mV at tt. The check levels sit at 0.55 vdd (fast, also the start level) and 0.27 vdd (slow), inside the control range by a drift guard: a lock point next to a level must be able to follow the drift of the supply's 5% at a fixed temperature together with a 30 C temperature step without leaving the range. The drift study (`make drift`, short-line sweeps of bands 0, 3 and 7 at every corner) gives, as the slowing of the line at the fast end and its speeding at the slow end, 4.94% and 2.36% at tt, 3.03% and 2.35% at ss, and 3.08% and 1.82% at ff. The logic bench's drift cases lock next to each band's check levels and drift the model's line by these figures: lock holds at every parameter set.

![Element delay against vctrl at tt](img/tuning_curves.png)

The plot above is the first cut's line. The plot of the three corners from the line bench (`tools/plots.py --line`) has not been made yet.

## Start control

The start bench (`make bench-start`) sets the line delay between the dummy element and element 16 to 0.3, 0.9, 1.1, 1.9 and 2.5 T with an ideal bench delay, and runs two trials at each, the second after a flush with edges still in the line. Every `late` flag and every first pump pulse is right (`start_errors = 0`, transistors): at tt in the run `signoff sim signoff/dactap.toml start --corner tt` on the stock ngspice build with steps of up to 2 ps (4.6 minutes), and at ss and ff in the same runs made earlier with steps of up to 0.5 ps. CI runs it at all three corners.


## Blocks

Block figures come from each block's own bench on its transistor schematic; the block notes in `doc/blocks/` hold the full tables and what was not run.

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

The line has changed since the loop, model and pump-table figures of the sections above were made: a V-to-I stage with its own reference, smaller band steps, the phase path and the element split for matching, tap loads on tap 0 and the reference dummy, check levels inside the range and a new pump code table (bands 0 and 1 code 2, bands 2 to 5 code 1, bands 6 and 7 code 0). Those sections still quote the runs they name, on the first cut's line; the loop, model and mismatch benches have not yet run under sign-off on the new netlist. The mismatch bench (ten seeds, 20 mV sigma on every device instance, `vctrl` found for lock in each seed), the jitter budget from device noise, the logic's flow through the stock OpenROAD flow, the missing-pulse guard, the crossings of corners and the wire-load study are on the pending list, `signoff/pending`, which CI prints.
