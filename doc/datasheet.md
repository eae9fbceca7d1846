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
| Park | 1 | `park` on, pump off, start low, 32 logic cycles, which cover the start of the bias and the V-to-I (within 2% of its current 45.7 ns after enable at ss, V-to-I start bench) | 128 |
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

The gain per reference cycle is G = Kq Kdl / C, with Kdl the line's delay per volt at the lock point and Kq the pump's charge per second of skew near balance, and the loop's bandwidth is about G fin / 2 pi. The control capacitor is 0.35 pF times cfac, and the pump's codes 0 to 3 give 47, 76, 94 and 123 uA (16, 26, 32 and 42 units of 2.9 uA; block `dactap_cp`). Near balance the pump delivers more charge per picosecond than its steps of 10 ps show at ss (0.152 against 0.139 fC/ps at code 3 and 0.3775 V), and the same within 1% at tt and ff, so the model's pump and the table take the gain from trains of equal compares at -2 and 0 ps (Real-number model). The line's slope below park is two to three times that above it, so the logic sets the pump code from the band and from the side of park on which the search leaves the lock: above park after the centre move (the next band up is early at its fast level), below park otherwise, a move to another band at the edge checks included. A start between two bands, whose lock lies below the slow level where the line is steepest, takes the gain per cycle of the earlier band table (0.2 pF with 40, 80 and 120 uA) at the nearest code.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Below park | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 0 |
| Above park | 3 | 3 | 3 | 3 | 2 | 2 | 2 | 2 |
| Outside the guard | 3 | 3 | 3 | 3 | 1 | 1 | 3 | 1 |

The first two rows come from `tools/pump_parts.py`, which reads the committed parameter sets, predicts the search's band and side at every step of `make sweep` from 1.6 to 2.4 GHz from the line's delay at the park and fast levels, and takes for each band and side the code whose worst lock point lies least outside 35 to 70 MHz, then the one whose worst point lies nearest the middle of that range; a band with no lock point takes the code of its nearest band on the same side. Once the parameter sets are made again, the tool prints the two tables to copy into `rtl/dactap_ctrl.sv`. On the sets with the gain near balance it moved bands 0 to 2 below park from code 2 to code 1.

| Lock point (sweep) | tt | ss | ff |
|---|---|---|---|
| 1.6 GHz: band, code, G, bandwidth | 7, 2, 0.166, 42 MHz | 3, 1, 0.182, 46 MHz | 7, 0, 0.353, 90 MHz |
| 2.01 GHz: band, code, G, bandwidth | 4, 1, 0.196, 63 MHz | 2, 3, 0.140, 45 MHz | 7, 0, 0.194, 62 MHz |
| 2.4 GHz: band, code, G, bandwidth | 3, 3, 0.130, 50 MHz | 1, 3, 0.106, 40 MHz | 6, 2, 0.121, 46 MHz |

From 1.6 to 2.4 GHz (42 steps of the sweep) the bandwidth lies inside 35 to 70 MHz at 42 steps at tt (38.2 to 69.2 MHz), 42 at ss (36.3 to 57.3 MHz) and 20 at ff (`make sweep` on the committed parameter sets and the code table of this release, model, log `build/sweep-near.log` of that design run). At ff band 7 below park serves 1.6 to 2.16 GHz on code 0, the lowest, over which the bandwidth runs from 90 down to 35 MHz: 1.600 to 1.952 GHz lie above 70 MHz (70.2 to 89.9 MHz), and 2.267 GHz, in band 6 below park on code 1, reads 74.6 MHz. A ratio of 2.5 over one cell of the table is wider than the range's 2, so no code of one cell holds it; a search trial between the slow level and park, which tells the two halves of a band below park apart, or a lower code 0 is the next step. The missing-pulse guard holds everywhere: one missing edge moves tap 16 by at most 0.56 of T/16 (ss at 1.95 GHz). Before this release's gain near balance the same sweep gave 42, 40 and 24 steps. Pending row `loop_gain_least`.

Bandwidth in MHz at the slow and the fast check level of each band, at the input frequency that the band locks to there, by pump code and corner (model, the committed parameter sets of this release, `tools/pump_table.py CORNER=model/params/CORNER.inputs.json ... --bandwidth`). It depends little on the band and falls about threefold from the slow check level to the fast one.

| Band | Code | tt (MHz) | ss (MHz) | ff (MHz) |
|---|---|---|---|---|
| 0 | 0 | 52 to 15 | 31 to 14 | 75 to 18 |
| 0 | 1 | 88 to 26 | 51 to 24 | 123 to 28 |
| 0 | 2 | 109 to 32 | 62 to 30 | 153 to 33 |
| 0 | 3 | 144 to 42 | 81 to 39 | 200 to 42 |
| 1 | 0 | 54 to 16 | 33 to 15 | 78 to 19 |
| 1 | 1 | 91 to 27 | 53 to 25 | 128 to 29 |
| 1 | 2 | 113 to 34 | 65 to 31 | 158 to 34 |
| 1 | 3 | 149 to 44 | 85 to 41 | 207 to 43 |
| 2 | 0 | 55 to 17 | 33 to 15 | 79 to 20 |
| 2 | 1 | 93 to 28 | 54 to 26 | 129 to 30 |
| 2 | 2 | 116 to 35 | 66 to 32 | 160 to 36 |
| 2 | 3 | 152 to 46 | 85 to 42 | 210 to 45 |
| 3 | 0 | 56 to 17 | 33 to 15 | 80 to 20 |
| 3 | 1 | 94 to 28 | 55 to 26 | 132 to 31 |
| 3 | 2 | 117 to 35 | 67 to 32 | 163 to 37 |
| 3 | 3 | 154 to 46 | 87 to 42 | 213 to 46 |
| 4 | 0 | 56 to 17 | 33 to 15 | 80 to 20 |
| 4 | 1 | 94 to 29 | 54 to 26 | 132 to 31 |
| 4 | 2 | 117 to 36 | 66 to 32 | 163 to 37 |
| 4 | 3 | 154 to 47 | 86 to 43 | 213 to 46 |
| 5 | 0 | 56 to 17 | 33 to 16 | 81 to 21 |
| 5 | 1 | 95 to 29 | 54 to 26 | 133 to 32 |
| 5 | 2 | 118 to 36 | 66 to 33 | 164 to 37 |
| 5 | 3 | 155 to 47 | 85 to 43 | 215 to 47 |
| 6 | 0 | 56 to 17 | 33 to 16 | 81 to 21 |
| 6 | 1 | 94 to 29 | 54 to 26 | 133 to 32 |
| 6 | 2 | 117 to 36 | 66 to 32 | 165 to 38 |
| 6 | 3 | 154 to 48 | 86 to 43 | 216 to 47 |
| 7 | 0 | 56 to 18 | 32 to 16 | 81 to 21 |
| 7 | 1 | 94 to 30 | 53 to 26 | 134 to 32 |
| 7 | 2 | 117 to 37 | 65 to 33 | 165 to 38 |
| 7 | 3 | 154 to 48 | 85 to 43 | 216 to 48 |

### Pump balance

Driven by the detector, the pump delivers no net charge at a small skew that depends on `vctrl` and code, and the loop locks at that skew: it is the static phase error. The balance bench (bench `balance` in CI at every corner, `benches/balance.py` on the plain decks `benches/balance_tb.sp` and `benches/balance_pins_tb.sp`) runs the detector and pump on transistors, fed through the reference dummy and the line's last element with their loads, with `vctrl` held at each point from 0.15 V to vdd - 0.15 V in steps of at most 50 mV, at every pump code that the code table assigns at the corner. Four compares a run with skews 2.5 ps apart, the first dropped, give the charge per compare against skew, and the zero is read between the two compares that straddle it. The share of the line's ends (through the line less at the detector's pins) is taken at the ends and middle of the range. The ten seeds draw every device of the pump and detector; each die runs at the two ends of the range at the lowest and the highest assigned code, at the codes between as well where its offsets at those two codes differ by more than 0.5 ps at either end (elsewhere each code between is judged with the offsets of both outer codes), and at the middle and then the whole grid where its offset from the nominal die moves by more than 0.5 ps over the range. The row `static_error_every_lock` (at most 4 ps) takes the worst magnitude over all of these.

Static phase error of the nominal die, input to tap 16 (ps), at each `vctrl` point from the bottom of the control range to its top, and the worst die of the ten with its seed and `vctrl`:

| Corner, code (band that first takes it) | Nominal die, 0.15 V to vdd - 0.15 V | Worst die |
|---|---|---|
| tt, 0 (7) | +0.21 -0.27 -0.09 -0.02 -0.05 +0.17 +0.66 +1.17 +1.43 | +2.52, seed 8, 0.55 V |
| tt, 1 (1) | +0.33 +0.13 +0.31 +0.40 +0.35 +0.40 +0.61 +0.85 +0.94 | +2.07, seed 2, 0.55 V |
| tt, 2 (4) | +0.35 +0.16 +0.23 +0.28 +0.18 +0.10 +0.16 +0.33 +0.47 | +1.78, seed 2, 0.15 V |
| tt, 3 (1) | +0.47 +0.41 +0.49 +0.51 +0.41 +0.30 +0.28 +0.32 +0.35 | +1.90, seed 2, 0.15 V |
| ss, 1 (0) | -1.25 -1.12 -0.99 -0.90 -0.80 -0.69 -0.54 -0.34 -0.09 | -2.82, seed 9, 0.15 V |
| ss, 2 (4) | -1.35 -1.21 -1.12 -1.12 -1.14 -1.14 -1.06 -0.88 -0.62 | -2.92, seed 9, 0.15 V |
| ss, 3 (0) | -0.97 -0.83 -0.76 -0.80 -0.89 -0.98 -0.99 -0.89 -0.69 | -2.53, seed 9, 0.15 V |
| ff, 0 (7) | +1.53 +0.89 +0.38 +0.61 +0.78 +0.57 +0.52 +0.59 +1.14 +1.36 | +2.55, seed 4, 0.15 V |
| ff, 1 (2) | +1.32 +0.89 +0.55 +0.77 +0.89 +0.83 +0.77 +0.70 +1.06 +1.22 | +2.35, seed 2, 0.15 V |
| ff, 2 (4) | +1.22 +0.77 +0.32 +0.39 +0.38 +0.30 +0.27 +0.25 +0.65 +0.94 | +2.25, seed 2, 0.15 V |
| ff, 3 (2) | +1.30 +0.99 +0.67 +0.80 +0.87 +0.90 +0.78 +0.67 +0.88 +1.00 | +2.33, seed 2, 0.15 V |

The grid has nine points at tt (0.15 to 0.55 V) and ss (0.15 to 0.515 V) and ten at ff (0.15 to 0.585 V). With this release's code table every code from 1 to 3 is assigned at ss, and code 0 is not, because band 7 serves no frequency of the range there. Worst magnitude: 2.52, 2.92 and 2.55 ps at tt, ss and ff, inside the row's 4 ps at every corner and outside the 1.0 ps design target (pending row `static_error_target`); the nominal die stays within 1.43, 1.35 and 1.53 ps. Runs: the balance bench of the CI run on a clean clone of 8b309bd (transistors, 6.57, 4.85 and 7.58 CPU minutes, 93, 76 and 126 points at tt, ss and ff), where each die runs at the outer codes first. A compare remembers the ones before it, so the bench's 2.5 ps steps of skew read the balance about 0.1 ps off a train of equal compares, as in lock (ss, code 3, 0.3745 V: -1.01 against -1.10 ps, design runs `build/dev/pinscheck-ss`); that bias is left in the figures. The release candidate's pump, driven the same way, balanced from -17.2 to +17.8 ps at code 0 at ss, and its dies from -51 to +192 ps.

## Lock from reset, model with the logic

The model bench runs the model with the logic from reset at 1.6, 2.0 and 2.4 GHz. Lock cycles count input cycles from the release of reset to `locked`.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lock from reset at 1.6 GHz (input cycles) | at most 2,000 | 1,332 | 1,340 | 1,200 |
| Lock from reset at 2.0 GHz (input cycles) |  | 1,340 | 1,320 | 1,192 |
| Lock from reset at 2.4 GHz (input cycles) | at most 2,000 | 1,320 | 1,320 | 1,336 |
| Band, pump code, lock vctrl (V) and G at 1.6 GHz | | 7, 2, 0.379, 0.166 | 3, 1, 0.285, 0.182 | 7, 0, 0.228, 0.353 |
| Band, pump code, lock vctrl (V) and G at 2.0 GHz | | 4, 1, 0.307, 0.203 | 2, 3, 0.359, 0.148 | 7, 0, 0.312, 0.200 |
| Band, pump code, lock vctrl (V) and G at 2.4 GHz | | 3, 3, 0.388, 0.130 | 1, 3, 0.377, 0.106 | 6, 2, 0.387, 0.121 |
| Loop bandwidth at 1.6, 2.0 and 2.4 GHz (MHz) | 35 to 70, design target | 42.3, 64.5, 49.7 | 46.2, 47.2, 40.3 | 89.9, 63.8, 46.4 |
| Fresh fit gives the committed set (`committed_set_current`) | 1 | 1 | 1 | 1 |
| Delay fit, rms / worst error an element (ps) | | 0.003 / 0.012 | 0.012 / 0.049 | 0.007 / 0.018 |
| Bench time, stock ngspice (CPU minutes) | | 6.29 | 6.67 | 7.05 |

Runs: the model bench inside the CI run on a clean clone of commit 8b309bd with an empty HOME and a PATH of system directories only (`.ci/run`, `build/signoff/dactap/spec/model/CORNER` in that clone), model, on fits of that run's transistor decks, which give the committed parameter sets within the sets' tolerance (row `committed_set_current`; the sets and their block figures come from design runs `build/signoff/params-CORNER` of the same decks). The G and bandwidth here take the pump's gain near balance. The pump codes follow the band and side of park (Pump code table). Eight of the nine lock points lie inside 35 to 70 MHz; ff at 1.6 GHz, band 7 below park on code 0, gives 89.9 MHz (pending row `loop_gain_least`).

### Frequency sweep

`make sweep` runs the model with the logic from reset at every frequency from 1.5 to 2.5 GHz in 1% steps through 1.6 GHz, and at 2.4 GHz itself (52 frequencies), at each committed parameter set, and holds lock for 500 cycles after it is claimed. At each lock point it prints G, the bandwidth and the missing-pulse guard (G times the longer pump pulse cap, as a share of T/16) from the run's band, code and `vctrl` and the set's parameters, and it fails where a step from 1.6 to 2.4 GHz lies outside 35 to 70 MHz or past the guard.

| Set | Locked | No band | Lock cycles, 1.6 to 2.4 GHz | Bands used | Lock vctrl (V) | Bandwidth, 1.6 to 2.4 GHz | Worst guard, 1.6 to 2.4 GHz |
|---|---|---|---|---|---|---|---|
| tt | 52 of 52 | none | 1,320 to 1,344 | 2 to 7 | 0.286 to 0.392 | 38.2 to 69.2 MHz | 0.48 |
| ss | 52 of 52 | none | 1,320 to 1,344 | 0 to 4 | 0.220 to 0.378 | 36.3 to 57.3 MHz | 0.56 |
| ff | 52 of 52 | none | 1,192 to 1,344 | 5 to 7 | 0.209 to 0.411 | 35.9 to 89.9 MHz | 0.50 |

Run: `make sweep` (`benches/sweep.py --jobs 3`, 4.8 minutes, design run of this pass on the committed parameter sets with the gain near balance and the code table of this release, log `build/sweep-near.log`, tables `build/sweep/CORNER.csv`), model. Every frequency locks and holds lock at every set. Every step from 1.6 to 2.4 GHz lies inside 35 to 70 MHz at tt and ss; the sweep fails on the bandwidth at 22 steps at ff (1.600 to 1.952 GHz and 2.267 GHz), for the reasons in Pump code table. The missing-pulse guard holds at every step.

## Loop at 2.4 GHz, transistors

The loop bench presets the band and pump code that the model's search chose at its corner, asserts that the loop deck sets that band and that the band holds T/16 on the short line (`preset_band_check`), and runs the whole loop on transistors from the model's lock point for 48 cycles in lock. One pulse of charge into `vctrl` (the fitted control capacitance times the step of `vctrl` for a line 20 ps slower than a period, over 20 ps between two compares) then steps the error by about 20 ps. The pre-roll is there because the bias and the V-to-I's filtered reference are kicked when the line and the pump begin to switch at release and relax over some 25 ns: started off lock at release, as in earlier releases, the transistors' tail carried that drift and ran up to 1.6 times as fast as the model's (Design failures). The step response starts at the compare furthest from the lock offset among the first three after the step, because the line holds an edge in flight when `vctrl` steps. The model's settling sets the run length: the pre-roll, the cycles at which the model settles by the test, a slack of a quarter of that (at least 6 cycles), and the 24-cycle measuring window (one period of the 100 MHz ripple). The bench fails if the transistor loop has not settled by then. After the transistor run the model runs again from the transistors' own first full compare after the step, so that both settle from the same error (`start_error_ps`, `model_start_error_ps`). The tail of each error, from a tenth of the step down to 0.1 ps, gives a time constant tau in cycles, the gain per cycle G = 1 - exp(-1/tau) and the bandwidth G fin / 2 pi, for the transistors and for the model (row `tail_agreement`, at most 20%). Under supply ripple the mean error keeps drifting by tenths of a picosecond each ripple period, so the settling test cannot hold within a run. The ripple run therefore needs no step: it starts at the model's lock point, runs 42 cycles, measures the 24 cycles after the first 16, prints `settle_test = 0`, and leaves out the settling comparison.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Band and pump code, the model's choice |  | 3, 3 | 1, 3 | 6, 2 |
| Loop bandwidth at the lock point, model (MHz) |  | 49.7 | 40.3 | 46.4 |
| Band margin around T/16, short line (ps) |  | 1.98 | 1.39 | 2.71 |
| Lock offset before the step, transistors (ps) |  | -0.08 | -1.19 | +0.47 |
| Start error after the step, transistors / model run from it (ps) |  | +19.68 / +19.69 | +19.30 / +19.30 | +20.22 / +20.21 |
| Cycles after the step; settled by the test at cycle, transistors / model |  | 92; 49 / 52 | 100; 56 / 61 | 93; 53 / 55 |
| Locked | 1 | 1 | 1 | 1 |
| Static phase error (ps) | at most 4 | +0.00 | -1.11 | +0.69 |
| Static phase error, model (ps) |  | +0.08 | -1.11 | +0.53 |
| Ripple jitter at the 8th tap, peak to peak (ps) | at most 1 | 0.003 | 0.002 | 0.009 |
| Power (mW) | at most 6 at tt | 5.28 | 3.97 | 6.76 |
| Settling to 10% of the step, transistors / model (ns) |  | 5.06 / 5.36 | 6.23 / 7.16 | 5.17 / 5.58 |
| Model against transistors, settling (%) | at most 20 | 5.9 | 15.0 | 7.7 |
| Tail time constant, transistors / model (cycles) |  | 5.69 / 6.64 | 7.04 / 8.20 | 7.58 / 7.22 |
| G from the tail, transistors / model |  | 0.161 / 0.140 | 0.132 / 0.115 | 0.124 / 0.129 |
| Bandwidth from the tail, transistors / model (MHz) | 35 to 70, design target | 61.6 / 53.4 | 50.6 / 43.9 | 47.2 / 49.4 |
| Model against transistors, tail time constant (%) | at most 20 | 16.7 | 16.4 | 4.7 |
| Worst spacing error in lock, no mismatch (ps) |  | 0.28 | 0.97 | 0.36 |
| Lock `vctrl` (V) |  | 0.384 | 0.374 | 0.384 |
| Bench time, stock ngspice (CPU minutes) |  | 24.02 | 19.74 | 20.33 |

Runs: the loop bench inside the CI run on a clean clone of commit 8b309bd with an empty HOME and a PATH of system directories only (`.ci/run`, `build/signoff/dactap/spec/loop/CORNER` in that clone), transistors on the stock ngspice with time steps of up to 2 ps, the model rows from the model run again from the transistors' first full compare after the step inside the same bench, on the committed parameter set of the corner, fitted again from the block figures kept beside it instead of simulating the blocks (the model bench fits them afresh and the row `committed_set_current` holds its fit to the committed set); the pump is the servo pump with 0.35 pF and the detector is at three times its first size. The tt run also deletes input pulses after its measuring window (Missing input pulses), which its cycles and minutes include. Every deck without draws or device noise (the loop, model, line and start benches, and the mismatch bench's nominal line) simulates each group of identical parallel fins as one instance with a multiplier. The model's static error lies 0.08, 0.00 and 0.16 ps from the transistors' at tt, ss and ff. In the CI run on a clean clone of 6435df0, started off lock at release, the transistors' tails read 4.61, 6.23 and 10.85 cycles against the model's 6.84, 9.33 and 7.85 (Design failures). With 20 mV of supply ripple at 100 MHz (the stretch row, limit 3 ps, run at ss in CI from the model's lock point) the ripple jitter at the 8th tap is 8.76 ps in the same CI run (5.67 CPU minutes), so that stretch row is still missed.

Recorded design runs of the same bench at other frequencies (transistors; `build/venv/bin/python benches/dactap_bench.py loop --dev CORNER --frequency F --tag=-F`, run folders `build/dev/loop-CORNER-F`, on the committed parameter sets and the code table of this release). The runs' own analysis stopped on the pre-roll's window, one compare short (Design failures); their figures below were read again from the same waves with the bench's mended code (`loop_bench.step_figures`), without simulating again:

| Run | Band, code | Static phase error, transistors / model (ps) | Worst spacing error in lock, no mismatch (ps) | Settling, transistors / model (ns); agreement | Tail time constant, transistors / model (cycles); agreement | Bandwidth from the tail, transistors / model (MHz) |
|---|---|---|---|---|---|---|
| ss, 1.6 GHz | 3, 1 | -1.17 / -1.19 | 1.33 | 6.03 / 6.95; 15.1% | 3.89 / 4.53; 16.7% | 57.8 / 50.4 |
| ff, 1.6 GHz | 7, 0 | +0.56 / +0.95 | 0.23 | 3.44 / 3.32; 3.5% | 1.50 / 1.93; 29.1% | 124.0 / 102.8 |
| ss, 1.87 GHz | 2, 1 | -1.09 / -1.17 | 1.17 | 6.45 / 7.35; 14.1% | 5.00 / 5.75; 15.1% | 54.0 / 47.5 |
| ss, 2.29 GHz | 1, 1 | -1.00 / -1.09 | 0.99 | 7.43 / 8.70; 17.0% | 7.47 / 8.84; 18.3% | 45.7 / 39.0 |

Every recorded run settles within 20% of the model, where the runs of the release before, started off lock, missed it by 23.0 and 29.5% at 1.6 GHz at ss and ff. The tail at ff and 1.6 GHz falls from a tenth of the step to 0.1 ps in about five cycles (G near 0.49 on transistors), and there the model's tail lies 29% off; no row judges these design runs. That lock point's bandwidth, 124 MHz on transistors and 90 MHz in the model, is outside 35 to 70 MHz (pending row `loop_gain_least`). The experiments behind the pre-roll are design runs too: the lock point at ss with `vctrl` forced through 1 ohm and stepped (`build/dev/exp-force-ss`) and held (`build/dev/exp-drift-ss`), trains of equal compares at the pins (`build/dev/exp-CORNER-c*`), and the loop stepped after 60 cycles in lock at 2.4 GHz at each corner (`build/dev/preroll-CORNER`).

![A step of 20 ps in lock at tt, transistors and model](img/lock_transient.png)

The plot above is made by `tools/plots.py` from the tt loop bench of the CI run on a clean clone of 8b309bd (band 3, code 3, transistors), with the model run from the transistors' first full compare after the step; it ends before the run's missing input pulses. The fall of `vctrl` over the first 20 ns, with the error held near zero, is the loop following the bias's and the V-to-I's drift after release.

## Missing input pulses

When an input pulse is missing, the detector holds `dn` from the feedback edge that has no reference edge until the next reference edge, a whole period. The pump stops any pulse that outlasts its cap (65 ps at tt, 84 ps at ss and 53 ps at ff, block bench, transistors), so one missing edge moves tap 16 by about G times the cap, and the phases keep their order. A normal compare, the detector's reset pulse plus the tracking error, is shorter than the cap and passes unchanged. Where the gap outlasts the clock-presence detector (1.5 periods at 1.6 GHz at ff, and 2.5 periods for two missing pulses at 2.0 GHz and below at tt and ff, and at 2.4 GHz at ff), `ckok` falls, STATUS reports the clock loss, and the loop relocks through park.

| Case (model) | tt | ss | ff |
|---|---|---|---|
| One missing pulse at 1.6 GHz: tap 16 move / least wrap spacing (ps) | 9.6 / 69.5 | 13.2 / 67.4 | clock loss flagged |
| One missing pulse at 2.0 GHz | 11.5 / 52.2 | 11.7 / 53.1 | 8.0 / 55.0 |
| One missing pulse at 2.4 GHz | 8.1 / 44.8 | 8.3 / 45.6 | 5.8 / 46.4 |
| Two missing pulses at 2.4 GHz | 8.2 / 44.7 | 8.7 / 45.3 | clock loss flagged |
| Cycles until the error is back in the lock window, worst | 4 | 4 | 6 |

Run: the logic bench of the CI run on a clean clone of 8b309bd (cases `missing_1g6`, `missing_2g0` and `missing_2g4` at every committed parameter set of this release, with the pump's gain near balance and this release's code table), model. The limit on the tap 16 move is T/16: 26.0, 31.3 and 39.1 ps at 2.4, 2.0 and 1.6 GHz. Without the cap the same cases moved tap 16 by 113 to 161 ps at 2.4 GHz and ph7 fired after the next ph0 at every set (Design failures).

On transistors the loop bench's run at tt deletes input pulses after its measuring window: one pulse, 14 cycles watched, then two in a row, 14 cycles watched (rows `missing_pulse_excursion`, at most 26 ps, `missing_pulse_order`, at least 0 ps, and `missing_pulse_recovery`, at most 10 cycles). In the loop bench of the CI run on a clean clone of 8b309bd (transistors, band 3 at code 3) one missing pulse moved tap 16 by 8.24 ps and two by 7.77 ps, the least wrap spacing was 45.16 and 44.59 ps, `ckok` stayed high, and `inwin` held again 4 and 5 cycles after the event. The model gives 8.1 ps at the same lock point (logic bench of the same CI run). The design run at ss on the line before the noise pass (`benches/dactap_bench.py loop --dev ss --missing`, folder `build/dev/loop-ss-p7`, transistors, band 1 at code 2) moved tap 16 by 14.62 and 15.07 ps, with least wrap spacings of 40.90 and 40.20 ps; it was not run again on the doubled line, where the model gives 12.2 and 12.7 ps.

## Real-number model

The model has one SystemVerilog module a block in `model/`, wired as the transistor core in `dactap_core_model`. It runs in Icarus Verilog 13 with a time unit of 1 ps and a precision of 1 fs, so every real-valued delay is kept to the femtosecond, and Icarus also runs the reset test. Verilator was not tried. Figures from it are marked as model figures.

| Module | Equation or rule |
|---|---|
| dactap_bias_model | `ok` rises BIAS_ON after enable |
| dactap_vtoi_model | n(v), the monotone cubic through nine knots from VLO to VHI with their levels and slopes, v held to VLO..VHI, reached through one pole of time constant VTOI_TAU |
| dactap_mcbl_model | d = T0(band) + Q(band) / n + P(band) / n^2, the same for both edges, taken at the edge's entry (transport delay) |
| dactap_inbuf_model | lin = ck and en_line, ref = ck and en_ref, each after INBUF_DELAY |
| dactap_phgen_model, dactap_tapbuf_model | rising set and reset after PHGEN_DELAY, then TAPBUF_DELAY |
| dactap_pfd_model | up rises PFD_DELAY_UP after ref and dn PFD_DELAY_DN after fb; both fall PFD_RESET_DELAY after the later one; clr holds both reset |
| dactap_cp_model | C dv/dt = Iup(v, code) up - Idn(v, code) dn while enabled, each a quadratic in x per code that falls to zero over 0.1 V at the rails, fitted to the charge the transistor pump delivers per compare; within NEAR_SPAN (3 ps) of the lag lb at which these balance, a compare's charge is Inear(v, code) (l - lb) instead, Inear the small-signal charge per second of skew near balance, by a difference added to v when the compare's later pulse falls; a pull takes v to its level with time constant R C |
| dactap_startctl_model | line opens RELEASE_DELAY after the first falling ck edge with start high, reference ARM_DELAY after the next; the first PFD pulse after the first rising ck edge sets late when it is up |
| dactap_lockdet_model | inwin samples the OR of up and dn WINDOW after its leading edge; ckok falls CKOK_FALL after the last ck edge and rises CKOK_RISE after a returning one |
| dactap_div4_model | ck4 = ck / 4, DIV_DELAY after the ck edge |

The fit script `model/fit.py` writes the parameter package from three block simulations that the model bench makes at its corner through the sign-off netlist: the short-line sweep (every band at five `vctrl` points and band 4 at nine, with the receiver and one phase path), the pump deck (DC currents at every code and five points, pull levels and resistances, the capacitance on `vctrl` from an AC point, and a 10 mV step of `vctrl` into the V-to-I with the gates of all 20 elements on `vpb`) with the bias start in a deck of its own, the charge deck (the detector driving the pump with `vctrl` held at every code and five points: one run of `benches/fit_pulse_tb.sp`, whose line input follows an edge table, holds a train of three equal compares at -2 ps and then compares at -20, -10, 0 and +10 ps, stepping as the skew moves while the loop settles, and a run of `balance_pins_tb.sp` holds a train of three at 0 ps from its own operating point, as in lock, whose last gives the middle charge, because a compare's charge depends on the ones before it), and the timing deck (PFD pulse widths against 17 input skews, the lock window, `ckok`, the start-control enables and the divider). Band 4's nine points set the shape n(v), with slopes cut back so that the cubic never overshoots, and each band then takes its own T0, Q and P by least squares. Against short-line sweeps of nine and 17 points on transistors the fit is within 0.12% at tt and ss and 0.30% at ff (bands 0 and 1 at ff, whose curves ripple by 0.2 to 0.3% above 0.42 V), where the quartic through five points it replaced was off by up to 0.83%, 0.62% and 1.28% (`build/dev/fit-h6`). The V-to-I's time constant is the area above its normalised step response. The pump's currents in the model are not its DC currents: they are the up and down currents that give, at the model detector's pulse widths, the charge the transistor pump delivers in the compare nearest zero skew and the change of charge between the outer two. Near balance the model takes the charge per second of skew between the last compares of the trains at -2 and 0 ps (Inear), which sets the loop's gain in lock; the fit fails where either train lies more than 4 ps from the balance of the stepped currents. Driven by the detector, the pump at code 2 and park delivers 15 to 30% more charge per picosecond of skew than its DC currents over the corners, and it balances a picosecond or two off zero skew near mid-range, which the DC currents do not show (Pump balance). Fitted on DC currents, the model settled 37% slower than the transistors at tt on this line, because it balanced at -0.7 ps where the transistors balance at +1.1 ps. The pump's effective capacitance is the 0.2 pF capacitor plus the gate and junction loads on `vctrl`. The absolute PFD delay (10 ps) is not fitted; only the difference of its two paths is.

Fitted parameters, the committed sets `model/params/tt.sv`, `ss.sv` and `ff.sv`, made by `make params` on this release's netlist with the gain near balance (design runs `signoff sim signoff/dactap.toml model --corner CORNER --out build/signoff/params-CORNER`); the model bench at every corner fits the blocks afresh and holds its fit to these sets (row `committed_set_current`):

| Parameter | tt | ss | ff |
|---|---|---|---|
| T0, band 0 / band 7 (ps) | 2.99 / 1.59 | 3.05 / 0.64 | 2.70 / 2.35 |
| Q, band 0 / band 7 (ps) | 14.03 / 39.40 | 19.13 / 57.41 | 10.75 / 26.68 |
| P, band 0 / band 7 (ps) | 0.08 / -0.88 | 0.28 / -1.72 | -0.01 / -0.20 |
| n at 0.15 V / at vdd - 0.15 V | 0.645 / 1.132 | 0.748 / 1.101 | 0.557 / 1.153 |
| Delay fit, rms / worst error (ps) | 0.003 / 0.012 | 0.012 / 0.049 | 0.007 / 0.018 |
| VTOI_TAU (ps) | 91.3 | 137.0 | 59.5 |
| C_CTRL (fF) | 356.2 | 408.4 | 304.1 |
| Up current at park from the stepped compares, codes 0 to 3 (uA) | 52.1 / 89.2 / 112.5 / 151.2 | 51.3 / 85.2 / 106.1 / 141.1 | 51.7 / 87.2 / 107.1 / 135.3 |
| Down current at park from the stepped compares, codes 0 to 3 (uA) | 53.1 / 91.0 / 114.4 / 154.1 | 50.0 / 82.8 / 102.7 / 136.7 | 53.9 / 91.7 / 112.9 / 143.6 |
| Charge per second of skew near balance at park, codes 0 to 3 (uA) | 56.9 / 95.4 / 118.3 / 155.3 | 55.3 / 92.5 / 114.8 / 151.7 | 63.5 / 97.0 / 115.5 / 144.5 |
| Park / fast / slow level (V) | 0.3494 / 0.3985 / 0.1760 | 0.3278 / 0.3761 / 0.1658 | 0.3694 / 0.4198 / 0.1857 |
| Park / fast / slow resistance (kohm) | 5.10 / 5.04 / 4.76 | 6.26 / 6.02 / 5.63 | 4.19 / 4.20 / 3.99 |
| Pump pulse cap, up / down (ps) | 68.4 / 69.1 | 97.9 / 96.0 | 51.3 / 54.8 |
| BIAS_ON (ns) | 5.78 | 9.08 | 2.14 |
| INBUF_DELAY (ps) | 14.95 | 18.69 | 12.33 |
| PHGEN_DELAY / TAPBUF_DELAY (ps) | 11.01 / 15.59 | 13.48 / 23.95 | 8.58 / 10.59 |
| PFD_RESET_DELAY (ps) | 19.99 | 26.53 | 15.86 |
| WINDOW (ps) | 27.17 | 38.48 | 19.43 |
| CKOK_FALL / CKOK_RISE (ps) | 1191 / 70 | 1629 / 95 | 849 / 48 |
| RELEASE_DELAY / ARM_DELAY (ps) | 27.9 / 27.3 | 35.7 / 35.3 | 22.7 / 22.2 |
| DIV_DELAY (ps) | 62.8 | 85.7 | 47.3 |

The negative P of band 7 and of band 0 at ff is a fitted term that carries part of the band's curve together with T0; the element delay itself is positive everywhere in the range.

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
| Start timeout in manual band 0 at 1.6 GHz | tt, ss, ff | loss of lock 375 logic cycles after the release, and a restart |

The bench picks band k from each set's own equations, as the band whose lock case lies nearest the middle of the range: band 2 at tt (1.830 and 1.723 GHz), band 1 at ss (1.793 and 1.717 GHz) and band 3 at ff (1.932 and 1.784 GHz). The slowing is a test hook of the logic testbench (`+slow_above`, `+slow_scale`) and leaves the model itself alone. The line between two bands locks in 1,472, 1,464 and 1,472 cycles at tt, ss and ff (logic bench of the CI run on a clean clone of 12c1e8e).

The start time-out ran in manual band 7 at 2.4 GHz on the line before this release. On the line of this release band 7's fast end at ff lies within the lock window of one period at 2.4 GHz (418.6 against 416.7 ps), and manual band 6 at ss, whose fast end is 1.81 periods, claimed lock in the model, so the case now starts in manual band 0 at 1.6 GHz, whose slow end lies short of the period at every set. A manual band whose reach comes near two periods can lock there; the band search never chooses one, because its band's fast end lies between 0.7 and 1 period.

Run: the logic bench of the CI run on a clean clone of e4d85ac on the committed sets of this release (model, 10.37 bench minutes): `failures = 0`, `no_band_flagged = 1`, `reset_unknowns = 0`, every case passing at every set and 23 unit cases with no failure; the dies between two bands lock at a static error of +0.46, -1.01 and +1.34 ps at tt, ss and ff (the same CI run; +1.02, -0.45 and +1.57 ps on the sets fitted from stepped compares alone). With the lock detector's window of eight stages, 22 ps over the detector's pulse at ss, the case beyond band 1's reach at ss locked at the end of the control range instead of setting no band; the window of six stages mends it (Design failures). On the parameter sets fitted to the pump before its complementary dummy-side switches, the drift case at tt (band 6, code 0) lost lock and the case between bands 1 and 2 at ss locked 1 mV above the slow level, because the pump then balanced about 11 ps off zero skew where the drift ends (Pump balance, Design failures). The planted fault that sets the clock-lost bit through the `ck4` synchroniser stops the bench after the unit bench on a patched copy, with `failures = 2` and no `no_band_flagged`, and the CI run of 12c1e8e caught it. The bench runs the logic's unit bench and reset test first, and the cases around the model only if the unit bench passes. The clock-lost bit is a flip-flop with an asynchronous set, so that the kit's cells can map it (see Logic through the stock flow).

## Logic through the stock flow

`dactap_ctrl` goes through the kit's stock OpenROAD flow on the asap7 platform (`flow/config.mk`, `flow/constraint.sdc`; `make flow`, bench `flow` in CI). The flow synthesises at the slow library (`CORNER = WC`), repairs at the slow and fast libraries together (`CORNERS = slow fast` from the WC and BC NLDM libraries) with 20 ps of hold margin and 50 ps of setup margin, and routes. The bench then times the routed design with its extracted parasitics at the slow and the fast library, each alone in its own session, with a 5% derate (late paths 5% slower, early paths 5% faster, on cells and wires; `flow/time_routed.tcl`), and prints the worst of the two.

The constraints are in ps and fF: `ck4` at 600 MHz (1,667 ps, the input's 2.4 GHz divided by four) with 20 ps of uncertainty; the register port and the controls to the analog blocks with 30% of the period outside the block on each side; `late`, `inwin`, `ckok` and `rst_n` false paths into their synchronisers. The clock-lost bit's asynchronous set from `ckok` is timed as a recovery and removal check against `ck4`.

| Figure | Limit | CI run on a clean clone of 796500c (pump codes by band and side of park) | CI run on a clean clone of 12c1e8e | CI runs on clean clones of 2c8553e and 8d98b8c (16-cycle park) |
|---|---|---|---|---|
| Violations after detailed routing (shorts, spacing, antenna nets) | 0 | 0 | 0 | 0 |
| Worst setup slack, slow / fast library, 5% derate (ns) | at least 0 | 0.324 / 0.491 | 0.338 / 0.501 | 0.328 / 0.498 |
| Worst hold slack, slow / fast library, 5% derate (ns) | at least 0 | 0.054 / 0.015 | 0.052 / 0.015 | 0.053 / 0.015 |
| Slew, capacitance and fanout violators, slow / fast | | 0 / 0 | 0 / 0 | |

The routed block (flow bench of the CI run on a clean clone of 12c1e8e): 802 cells of 83.7 um2 at 47% use of the die, 56 of them hold buffers, a clock tree with 27.8 ps of setup skew, 108 uW at the flow's slow corner. The flip-flop count and the die's size were read from the earlier flow design run (`build/dev/flow`: 68 flip-flops, 17.3 by 17.3 um) and not again. The bench took 3.42 CPU minutes in that CI run. The figure below is the flow's own picture of the routed design of that run, made small by `tools/plots.py --flow`.

![dactap_ctrl routed](img/routed_logic.png)

The planted layout fault (`tests/faults/flow_fast_corner_slow_library.patch`) gives the flow's fast repair corner the slow library's files, a slip of copying the line above: the flow then repairs hold against the slow library alone, and the routed logic misses hold at the fast one by 9.2 ps (`hold_slack_ns = -0.0092` in the CI run on a clean clone of 12c1e8e; -7.7 ps with the 16-cycle park in the runs of 2c8553e and 8d98b8c), which CI catches on `logic_hold_slack`.

## Element delay and band search

The line bench (`make line CORNER=...`, bench `line` in CI) sweeps a short line (dummy, four elements, dummy load, with the tap loads of the phase generators on taps 0, 2 and 4 as in the whole line) over every band with `vctrl` at five points from 0.15 V to vdd - 0.15 V and band 4 at nine, then steps the supply by 20 mV in band 2 at mid-range. It fits the model's delay terms to the table, applies the band search's decisions with its fallback to the curves at the check levels that the pump's dividers give (an operating point of the pump), and prints the chosen band and its margin around T/16 at 1.6, 2.0 and 2.4 GHz, each band's range between the check levels and the overlap of adjacent bands there. The sweep starts settled: the operating point of bias and V-to-I and the cells' quiescent latches are held for the whole deck's operating point, so no hold is spent on the bias's start. Each `vctrl` point runs on its own from its operating point and steps only the bands, two periods each with the second edge read. The figures below come from the line bench of the CI runs on clean clones of f533a67 and 12c1e8e, which printed the same figures (`build/signoff/dactap/spec/line/CORNER` in those clones), on the transistor schematics of this release with identical parallel fins merged.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Fast end, least over bands (ps) | at most 26.0 | 15.46 | 20.63 | 12.01 |
| Slow end, greatest over bands (ps) | at least 39.1 | 60.59 | 74.34 | 49.58 |
| Least overlap of adjacent bands (%) | at least 10 | 71.8 | 52.7 | 81.7 |
| Least overlap between the check levels (%) | at least 6, the design target | 21.1 | 9.1 | 33.2 |
| Band 0's range between the check levels |  | 1.43 to 1 | 1.31 to 1 | 1.54 to 1 |
| Band and margin around T/16 at 2.4 GHz (ps) |  | 3, 1.97 | 1, 1.39 | 6, 2.71 |
| Band and margin at 2.0 GHz (ps) |  | 4, 4.80 | 2, 2.09 | 7, 5.92 |
| Band and margin at 1.6 GHz (ps) |  | 7, 3.34 | 3, 5.37 | 7, 10.52 |
| Check levels, slow / park / fast (V) |  | 0.176 / 0.349 / 0.398 | 0.166 / 0.328 / 0.376 | 0.186 / 0.369 / 0.420 |
| Band 0 at the fast check level / band 7 at the slow check level (ps) |  | 16.50 / 56.92 | 21.71 / 72.34 | 12.99 / 44.72 |
| Line delay against supply (ps/mV, 16 elements) |  | -0.085 | -0.164 | -0.047 |
| Room at the fast check level (%) |  | 6.73 | 5.24 | 8.16 |
| Room at the slow check level (%) |  | 5.71 | 2.58 | 9.13 |
| Bench time, stock ngspice (CPU minutes), CI run of 12c1e8e |  | 3.11 | 2.98 | 3.19 |

The figures come from the line bench of the CI run on a clean clone of f533a67 (transistors, the doubled element). The drift study of the check levels' guard (`make drift`) was made on the line before the noise pass and was not run again; its rooms above stand. No frequency of 1.6, 2.0 or 2.4 GHz takes the fallback at any corner. Each band's range, fast and slow end of the control range (ps, line bench runs above):

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 15.5-24.9 | 18.1-29.9 | 21.1-35.2 | 24.1-40.4 | 26.5-44.5 | 29.5-49.9 | 32.6-55.2 | 35.7-60.6 |
| ss | 20.6-29.1 | 24.7-35.3 | 29.2-42.1 | 33.7-48.9 | 37.3-54.0 | 41.9-60.8 | 46.7-67.7 | 51.4-74.3 |
| ff | 12.0-22.0 | 13.8-25.8 | 15.8-30.0 | 17.7-34.0 | 19.3-37.2 | 21.3-41.2 | 23.3-45.5 | 25.3-49.6 |

Overlap of each adjacent pair between the check levels, band k at its slow level against band k+1 at its fast level (%, line bench runs above):

| Pair | 0-1 | 1-2 | 2-3 | 3-4 | 4-5 | 5-6 | 6-7 |
|---|---|---|---|---|---|---|---|
| tt | 21.1 | 24.0 | 27.9 | 33.5 | 31.8 | 33.2 | 34.7 |
| ss | 9.1 | 11.7 | 15.0 | 20.5 | 18.6 | 19.8 | 21.3 |
| ff | 33.2 | 36.0 | 40.5 | 45.8 | 44.6 | 45.8 | 48.0 |

The line is laid out against the range, the spread of the dies and the layout together. Coverage asks band 0 at ss with every wire load doubled to sit at least 6% faster than T/16 at 2.4 GHz at its fast check level (at most 24.5 ps) and band 7 at ff at least 6% slower than T/16 at 1.6 GHz at its slow check level (at least 41.4 ps): they are 23.49 ps (design run `build/dev/line-ss-lineB-wire`, the line bench at ss with 0.3 fF) and 44.72 ps (CI run on a clean clone of f533a67), transistors. Tiling asks each band at its slow check level to be at least 6% slower than the next band at its fast check level, at every corner and with 0.15 and 0.3 fF. With binary band capacitors the two fastest bands overlap least, so band 0's range between the check levels sets the design. The V-to-I steers more of its current with `vctrl` than before (six copies of its fixed share and nine of the steered tail, against nine and six), the check levels moved out to 0.25 and 0.57 vdd, and the band steps are 1.01, 1.97 and 3.61 fF on a fixed load of 1.10 fF, which takes band 0 at ss from 1.20 to 1.30 to 1.

The short line now carries a set and a reset input on tap 0, against the reference dummy's output, as the whole line does. Without that pair element 1 ran 1.3 ps fast at tt, and the short line 2.2% faster than the whole line; with it the short line runs within 0.17% of the whole line at tt, ss and ff (per-element delays of a held whole line against the short line, `build/dev/shortline-h4`, transistors).

The check levels sit inside the control range by a drift guard: a lock point next to a level must be able to follow the drift of the supply's 5% at a fixed temperature together with a 30 C temperature step without leaving the range. The room at a level is the least over bands of how far the delay can still move from that level to the end of the range. The drift row comes from the drift study on the line of this release (`make drift`, short-line sweeps of bands 0, 3 and 7 at every corner with the supply 5% up and down and the temperature 30 C up and down, transistors, folders `build/drift/CORNER-CONDITION`): every room is larger than the drift it must hold, with the least margin at the slow level at ss (2.58% of room in the line bench above against 2.48% of drift). The logic bench's drift cases lock next to each band's check levels and drift the model's line by these figures: lock holds at every parameter set.

![Element delay against vctrl at every corner, line bench](img/tuning_corners.png)

The plot above is made by `tools/plots.py --line` from the three line bench runs of the CI run on a clean clone of 12c1e8e, whose figures are those of the run of f533a67 named above.

![Element delay by band at tt, short line on transistors and the fitted model](img/tuning_curves.png)

The plot above is made by `tools/plots.py` from the short-line sweep kept with the committed tt set, fitted again inside the tt loop bench of the CI run on a clean clone of 8b309bd.

## Phases under mismatch

The mismatch bench (`make mismatch CORNER=...`, bench `mismatch` in CI) runs the receiver, bias, V-to-I, the whole delay line with its phase generators and buffers, the phase detector's inputs and the eight sampler models at 2.4 GHz, starting in the band that the model's search chooses. Each of ten fixed seeds (1 to 10) draws `delvtrand` on every device instance from a seeded generator with 20 mV sigma. In the receiver, the line, the phase generators and the buffers, each group of identical parallel fins runs as one instance with a multiplier and the mean of its instances' draws, which to first order is the same die: at ss on the doubled line it matched the split netlist within 0.5 mV of each die's lock, 0.13 ps of its worst spacing and 0.03% of its duty, at 17.4 against 26.4 CPU minutes (`build/dev/mismatch-ss-merge2` against `mismatch-ss-lineB1`, transistors). Bias, V-to-I and detector keep every instance, because the V-to-I's groups run in weak inversion, where the mean of the draws drops a second-order share of them (merged, eight locks moved by up to 22 mV). Each die's bias points start from its own or the undrawn die's nearest solution by `.nodeset` and run Newton before any stepping. A gmin stepping that passes a singular matrix and completes is counted as a hazard (`stepping_hazards`, with `decks_stepped` and `decks_run`), and one that fails stops the bench. `make mismatch-seeds CORNER=ss` runs the same bench on seeds 11 to 20: on this release at ss it gives a spacing error of 3.02 ps, a duty error of 0.89%, every die banded and inside its guard, 3 of 159 decks stepped with no hazard (`build/dev/mismatch-ss-seeds`, transistors, 13.4 CPU minutes). `vctrl` is held at one level a transient for 4.5 periods. Every node of bias and V-to-I is held at its bias point at that level through a switch until 40 ps, before the first clock edge, because under `uic` the models' internal nodes start at 0 V and would knock the V-to-I off its point for about twelve periods. The lock error is read at every line edge of the hold (tap 16 against the reference dummy's output), and a level whose lock error still moves by more than 0.02 ps over its last period fails the bench; the largest movement of the levels used is printed as `residual_movement_ps`. The phases are read in the last whole cycle after two periods. The nominal line brackets its lock, then takes one more level where `vpb` meets the straight line between the bracket, and its sensitivities at lock (d(error)/d(`vpb`) and the change of each spacing and duty per picosecond of error) are the slopes at zero error of the parabola through its three levels nearest the lock. Each die starts where its own `vpb` equals the nominal line's `vpb` at lock, and the level nearest its lock, once within 2 ps, is corrected to zero error with those sensitivities; the line sees `vctrl` only through `vpb`, whose sensitivity spreads by 4% over the dies while that to `vctrl` spreads threefold with their V-to-I. A die that the search moves to another band starts there from the nominal line's lock in that band. Each die is then judged as the band search with its fallback would judge it: a lock below the slow check level reads early there and moves the die up one band, a lock above the fast level reads late and moves it down, and the checks repeat in the new band, whose own lock is searched only when a check asks for it. A die whose next band reads the other way lies between two bands: the search starts it in the lower band, whose lock lies below its slow level, and it counts as outside its guard. A move past band 0 or band 7, or a fallback band with no lock in the control range, gives no band. The phases are those at each die's lock in its band. The bench also draws bias and V-to-I alone for 24 dies (seeds 1 to 24) and reads the element current, one element's first-stage sources into vdd/2, at five `vctrl` points (`current_spread_pct`, the worst over the points of the standard deviation over dies).

Each die is then moved to its own lock. The die's detector and pump, drawn for its seed, run the balance bench's deck at the detector's pins at the die's lock `vctrl`, band and pump code; that balance, less the share of the line's ends, is the static phase error at which the die locks, and the die's phases are moved there from its zero-error lock by its own sensitivities (the nominal line's where the die has too few levels), over at most the static error row's 4 ps. The wrap spacing (ph7 to the next ph0) carries about -7/8 of the lock error.

| Figure | Limit | tt | ss | ff | ss, 0.3 fF |
|---|---|---|---|---|---|
| Start band / nominal line's band and lock `vctrl` (V) |  | 3 / 3, 0.384 | 1 / 1, 0.370 | 6 / 6, 0.385 | 0 / 0, 0.265 |
| Spacing error, worst over phases and seeds, each die at its own lock (ps) | at most 4 | 2.38 | 3.64 | 2.11 | 3.91 (stretch) |
| Duty error, worst over phases and seeds, each die at its own lock (%) | at most 2 | 0.72 | 1.06 | 0.72 | 1.17 (stretch) |
| Lock error of every die at its own lock, signed worst (ps) | -4 to +4 | -1.95 | -3.13 | +2.01 | -3.53 |
| Dies with no band / outside their band's guard | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Dies' lock `vctrl`, least to most (V) |  | 0.331 to 0.523 | 0.311 to 0.496 | 0.340 to 0.569 | 0.225 to 0.361 |
| Element current spread over 24 dies, worst over five `vctrl` points (%) | 2, design target | 8.8 | 6.8 | 10.4 | 6.8 |
| Levels run; last-period movement of the levels used (ps) |  | 22; 0.0185 | 22; 0.0106 | 24; 0.0192 | 22; 0.0128 |
| Decks run / decks that took a stepping / hazards |  | 162 / 6 / 0 | 156 / 3 / 0 | 172 / 6 / 0 | 108 / 3 / 0 |
| Bench time, stock ngspice (CPU minutes) |  | 10.13 | 9.45 | 12.84 | 8.29 |

The table above comes from the mismatch bench inside the CI run on a clean clone of commit 8b309bd with an empty HOME and a PATH of system directories only (transistors). Each die's pump code at its own lock follows this release's code table, so the spacing and lock errors at ss moved from 3.52 and -3.28 ps in the run on e4d85ac to 3.64 and -3.13 ps. The paragraph and the table of dies below are from the CI run on e4d85ac and were not made again.

Runs: the mismatch bench inside the CI run on a clean clone of commit e4d85ac (`.ci/run`, `build/signoff/dactap/spec/mismatch/CORNER` in that clone), transistors. The detector's outputs carry the pump's switch gates, 0.4 fF each as in the start bench; with them unloaded the ff run of the CI run on 796500c stopped on its nominal line's first level (Design failures). Each die's own lock error comes from the balance bench's deck at the pins, whose 2.5 ps steps of skew leave a bias of about 0.1 ps (Pump balance). The release before this pass, each die at zero error, read 2.57, 2.89 and 2.52 ps and 0.81, 1.21 and 0.80% at tt, ss and ff (CI runs on clean clones of f533a67 and 12c1e8e).

Each die's lock error (ps), wrap spacing (ps), worst spacing error (ps) and worst duty error (%) at its own lock:

| Die | tt | ss | ss, 0.3 fF |
|---|---|---|---|
| nominal | +0.12, 52.32, 0.43, 0.16 | -0.99, 53.00, 0.91, 0.41 | -1.02, 53.14, 1.05, 0.47 |
| 1 | -0.66, 54.38, 2.30, 0.73 | -2.04, 55.60, 3.52, 0.96 | -2.40, 56.02, 3.94, 0.95 |
| 2 | +1.46, 50.23, 1.85, 0.48 | +0.78, 49.99, 2.09, 0.78 | +0.58, 50.29, 1.79, 0.87 |
| 3 | +0.56, 51.59, 1.57, 0.60 | -0.29, 52.09, 2.12, 0.93 | -0.40, 52.39, 2.18, 0.97 |
| 4 | +1.25, 50.41, 2.22, 0.69 | +0.95, 50.14, 2.42, 0.62 | +0.94, 50.33, 2.45, 0.69 |
| 5 | +1.18, 50.61, 2.38, 0.50 | +0.41, 50.67, 2.84, 0.90 | -0.18, 51.10, 2.88, 1.07 |
| 6 | -0.87, 54.05, 1.96, 0.63 | -2.02, 55.12, 3.03, 0.76 | -2.19, 55.40, 3.31, 0.79 |
| 7 | +0.31, 52.21, 1.29, 0.47 | -1.32, 53.43, 1.93, 1.02 | -1.54, 53.67, 1.98, 1.15 |
| 8 | +0.17, 52.52, 1.69, 0.64 | -0.62, 52.94, 2.24, 0.50 | -0.74, 53.30, 2.42, 0.52 |
| 9 | -1.33, 50.66, 2.03, 0.62 | -2.54, 51.76, 2.33, 0.53 | -2.64, 52.03, 2.52, 0.71 |
| 10 | -1.95, 53.76, 1.68, 0.70 | -3.27, 54.54, 2.45, 0.97 | -3.42, 54.83, 2.75, 0.99 |

The worst spacing at ss, 3.52 ps, is seed 1's wrap (55.61 ps against 52.08 ps), locked 2.04 ps early of its zero-error lock, against 2.03 ps for the same die at zero error; at ss with every wire load doubled seed 1 reads 3.94 ps, 0.06 ps inside the stretch row. The ss dies lock between -3.28 and +0.95 ps, so the wrap spacing at ss carries up to 2.9 ps of the static error on top of the mismatch part.

![Spacing and duty error of every phase over ten seeds at ss](img/mismatch_seeds.png)

The plot above is made by `tools/plots.py --mismatch` from the ss mismatch bench of the CI run on a clean clone of 8b309bd (transistors), each die at its own lock; the black line is the run with no draws.

One device class drawn at a time (`make classes CORNER=tt`, ten seeds, the other classes without draws, design run `build/dev/mismatch-tt-classes` on this release, transistors, 37.2 CPU minutes, log `build/classes-tt.log`), beside the same run on the line before the noise pass:

| Class drawn | Spacing error, worst (ps) | Duty error, worst (%) | Before the noise pass, spacing / duty | First cut, spacing (ps) |
|---|---|---|---|---|
| Receiver | 0.31 | 0.16 | 0.91 / 0.16 | |
| MCBL elements | 1.51 | 0.55 | 1.82 / 0.65 | 1.2 to 3.3 |
| Phase generators | 2.13 | 0.44 | 2.02 / 0.43 | 2.5 to 3.5 |
| Phase buffers | 1.08 | 0.39 | 0.99 / 0.34 | 1.6 to 1.8 |

The first cut's figures are those of the design review (C9). The receiver at four times its fins took its share from 0.91 to 0.31 ps, and the doubled element the line's from 1.82 to 1.51 ps, a smaller step than the 1.29 ps that twice the area alone would predict; the worst of ten seeds is a coarse figure and the difference was not studied further. The phase generators, which this pass left as they were, now lead. The sum in quadrature, 2.84 ps, lies near the 2.57 ps worst of the run with every class drawn at tt.

The rising and falling delay of one element, with only the elements drawn (`make elements`, ten seeds, 160 elements, run `build/dev/mismatch-tt-elements14` at tt on the line before this release, transistors, not run again): rising sigma 0.76 ps, falling sigma 1.02 ps, sigma of their difference 1.15 ps, mean difference -1.43 ps (17.4 CPU minutes). Every phase is set and reset by rising edges, so the falling spread does not reach the duty cycle (R6).

## Every wire load doubled

No analog block is drawn on ASAP7, so this study stands in for layout: the benches run with every local net's wire load at 0.3 fF instead of 0.15 fF (`make wire CORNER=...`, that is `signoff sim signoff/dactap.toml BENCH --corner CORNER --at cwire=3e-16`), transistors. On the doubled element the line bench ran at tt, ss and ff (design runs named below) and the mismatch bench runs at ss in CI (CI run on a clean clone of f533a67), for the rows `double_wire_banded` and `double_wire_guarded` and the stretch rows `double_wire_spacing` and `double_wire_duty`. The mismatch bench at tt and ff and the loop bench at every corner were not run again with 0.3 fF on this release (pending row `wire_study_rerun`).

| Figure | tt, 0.15 / 0.3 fF | ss, 0.15 / 0.3 fF | ff, 0.15 / 0.3 fF |
|---|---|---|---|
| Fast end, least over bands (ps) | 15.46 / 16.82 | 20.63 / 22.40 | 12.01 / 13.12 |
| Slow end, greatest over bands (ps) | 60.59 / 61.28 | 74.34 / 75.16 | 49.58 / 50.16 |
| Least overlap of adjacent bands (%) | 71.8 / 74.8 | 52.7 / 57.3 | 81.7 / 84.2 |
| Least overlap between the check levels (%) | 21.1 / 22.6 | 9.1 / 10.7 | 33.2 / 35.0 |
| Band 0 at its fast check level (ps) | 16.50 / 17.89 | 21.71 / 23.49 | 12.99 / 14.08 |
| Band and margin around T/16 at 2.4 GHz (ps) | 3, 1.97 / 2, 3.72 | 1, 1.39 / 0, 3.65 | 6, 2.71 / 5, 4.03 |

On the doubled element the 0.15 fF figures are the line bench's of the CI run on a clean clone of f533a67, and the 0.3 fF figures are design runs of the same bench (`build/dev/line-CORNER-lineB-w2`, and `line-ss-lineB-wire` through `signoff sim`, which gave the same figures at ss), transistors. With every wire load doubled the fast end slows by about 9% at ss, less than on the single element, because the doubled element's own capacitance outweighs the wire more. The bands tile between the check levels by 10.7% or more with 0.3 fF, and band 0 at ss reaches 23.49 ps at its fast check level, 9.8% faster than T/16 at 2.4 GHz. The mismatch bench at ss with 0.3 fF is in the section on the phases under mismatch: all ten dies lock in band 0 inside their guard.

## Random jitter, estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter is an estimate from simulated sensitivities and device noise, not a noise simulation. The jitter bench (`make jitter CORNER=...`, bench `jitter` in CI) sets a short line (bias, V-to-I, receiver, dummy, four elements and the phase generators' tap loads) at the band and `vctrl` where the model locks at 2.4 GHz. One transient of 66 cycles carries 40 charge kicks of 0.1 fC on both nodes of element 2 and on the receiver's nodes, in groups of three after one clean cycle, and four 4 mV steps of `vpb` on elements 1 to 3, together and one at a time. The shift of a later tap's edge over the charge gives the impulse sensitivity of each node through the cycle. At each kick's bias point, `.noise` (with the direct solver) of the element with its input and node held gives the node's noise current, split into its white and 1/f parts; `.noise` of `vpb`, with the 20 elements that load it in the line, gives the common node's noise, and `.noise` of the pump with both currents on gives its noise while the detector's pulses last. The budget adds, from input to the 16th tap and from 10 kHz to 1 GHz: the line's white noise, 16 elements of independent edges; its flicker through the sensitivity averaged over the cycle; `vpb` through the line's sensitivity to it as one node (the common step and the sum of single steps agree within 1%); all three under the loop's high-pass at the bandwidth G fin / 2 pi; and the pump through the loop's low-pass. Each source of the receiver and the reference path is counted through the transfer that it sees to tap 16. The receiver's shared stages (`ckb`, `ckbuf`) move the input of both paths, so the detector never sees them and they reach tap 16 at every frequency. The line gate (`lin_b`, `lin`) and the line's own input dummy are in the line's path and pass the loop's high-pass like the elements. The reference gate, a copy of the line gate, and the dummies on the detector's inputs (the reference dummy and its load, and the load dummy after element 16) move the detector's inputs, so the line follows them under the loop's low-pass. The bench traces these counts from `dactap_vcdl` and `dactap_core` (1 dummy in the line's path, 2 on the reference and 1 on the feedback) and fails unless the reference gate is a device-for-device copy of the line gate. The line's cells run each group of identical parallel fins as one instance with a multiplier, whose noise ngspice scales as the sum of the instances'; at ss every printed figure agreed to four digits with the split netlist (`build/dev/jitter-ss-merged2` against `jitter-ss-split`). The kick run takes steps of at most 1 ps, because at ff 2 ps stopped on a time step too small at `ck`.

| Source | Budget (fs) | tt (fs) | ss (fs) | ff (fs) |
|---|---|---|---|---|
| Line, thermal | 310 | 229 (32%) | 310 (52%) | 169 (19%) |
| Line, flicker | 50 | 4 (0%) | 5 (0%) | 3 (0%) |
| V-to-I and bias (`vpb`) | 150 | 225 (31%) | 203 (22%) | 236 (38%) |
| Pump (`vctrl`) | 150 | 232 (33%) | 193 (20%) | 244 (41%) |
| Receiver and reference path | 120 | 74 (3%) | 101 (6%) | 54 (2%) |
| of which the receiver's shared stages, at every frequency | | 29 | 41 | 22 |
| of which the line gate and the line's input dummy, under the high-pass | | 61 | 85 | 45 |
| of which the reference gate and the detector's dummies, under the low-pass | | 29 | 36 | 21 |
| Total, summed in squares (limit 500, design target 440) | 397 | **403** | **430** | **383** |
| Band and pump code at the lock point | | 3, 3 | 1, 3 | 6, 2 |
| Loop bandwidth at the lock point, gain near balance (MHz) | | 49.7 | 40.3 | 46.4 |
| Bench time, stock ngspice (CPU minutes) | | 4.48 | 4.31 | 4.40 |

Runs: the jitter bench of the CI run on a clean clone of 8b309bd with an empty HOME and a PATH of system directories only, an estimate from simulated sensitivities and device noise. The loop's gain in its transfer is the pump's gain near balance of this release's committed sets; the CI run on a clean clone of e4d85ac, whose sets took the stepped gain, gave 401.5, 428.7 and 379.9 fs in all at tt, ss and ff, with the pump's term at 228.8, 188.7 and 238.3 fs. The pump's term is over its 150 fs budget at every corner (pending row `pump_jitter_term`), and the total meets the row's 500 fs and the design target of 440 fs at every corner.

The release candidate's 519, 640 and 533 fs at tt, ss and ff (CI run on a clean clone of d4093d1) came down by three steps of this pass, each a design run of this bench at ss: the doubled element took the line's thermal term from 435 to about 300 fs, the receiver at about four times its fins with each of its sources counted through its own transfer took that term from 286 to about 105 fs, and 0.5 pF on each of the V-to-I's reference gate lines took the `vpb` term from 326 to 218 fs (`build/dev/jitter-ss-half`; 193 fs in the CI run on a clean clone of f533a67, with the parameter sets made again). The filter slows the reference's start (34.3, 45.7 and 18.0 ns at tt, ss and ff against 0.9, 3.6 and 0.7 ns without it, V-to-I start bench); the start control's release waits longer than that (see the V-to-I block note). The jitter bench keeps the receiver's and V-to-I's device instances as drawn and merges only the line's identical parallel fins, whose noise ngspice adds as the instances'.

![Estimated phase noise by source at tt](img/phase_noise.png)

The plot above is made by `tools/plots.py --jitter` from the tt jitter run of the CI run on a clean clone of 8b309bd (an estimate from simulated sensitivities and device noise, 403 fs in all).

## Start control

The start bench (`make bench-start`) sets the line delay between the dummy element and element 16 to 0.3, 0.9, 1.1, 1.9 and 2.5 T with an ideal bench delay, and runs two trials at each, the second after a flush with edges still in the line. The phase detector takes the outputs of the two load dummies, as in the core. Every `late` flag and every first pump pulse is right (`start_errors = 0`, transistors) at tt, ss and ff in the CI run on a clean clone of 12c1e8e (2.41, 2.60 and 2.27 CPU minutes with merged fins, steps of up to 2 ps). The planted start-control fault (the reference enabled on the release) gives `start_errors = 8` at tt, ss and ff on the patched copy of that CI run, which catches it.


## Corner crossings

Outside CI, `make crossings` (`tools/crossings.py`) runs every block bench and the start, line, model and loop benches at four crossings of the sign-off corners: slow and cold (ss, 0.665 V, -40 C, passives +15%), fast and hot at low supply (ff, 0.665 V, 125 C, passives -15%), and the passives against the transistors (ss with resistors and capacitors at -15%, ff at +15%). Run on commit 2c8553e's circuits (`build/crossings/CROSSING/BENCH`, transistors; the model's figures from fits at the crossing); the block benches at tt, ss and ff from the same tool (`--only tt,ss,ff`) stand beside them.

| Figure | tt | ss | ff | ss cold | ff hot, 0.665 V | ss, passives -15% | ff, passives +15% |
|---|---|---|---|---|---|---|---|
| Bias: reference current (uA) | 10.07 | 9.81 | 9.69 | 7.04 | 14.03 | 11.89 | 6.38 |
| V-to-I: element current at 0.15 V (uA) | 69.5 | 61.4 | 76.0 | 72.3 | 79.9 | 84.8 | 54.0 |
| PFD: reset pulse (ps) | 26.8 | 36.3 | 20.7 | 31.0 | 26.7 | 36.3 | 20.7 |
| Pump: up current, code 1, 0.35 V (uA) | 78.9 | 78.0 | 79.5 | 77.9 | 79.8 | 78.0 | 79.5 |
| Start control: line enable after the clock's fall (ps) | 21.0 | 26.4 | 17.3 | no operating point | 20.6 | 26.4 | 17.3 |
| Lock detector: largest skew on both inputs still in the window, of 20, 30, 40, 60 ps | 30 | 40 | 20 | 30 | 20 | 40 | 20 |
| Receiver | runs | runs | runs | no operating point | runs | runs | runs |
| Phgen: duty at 2.4 GHz (%) | 50.22 | 50.27 | 50.19 | no operating point | 50.22 | 50.30 | 50.18 |
| Tapbuf: rising delay (ps) | 18.1 | 26.1 | 12.9 | 23.0 | 15.8 | 22.3 | 14.6 |
| Divider: duty at 2.4 GHz (%) | 49.92 | 49.52 | 50.12 | 49.69 | 49.80 | 49.52 | 50.12 |
| Start bench: wrong compares (0) | | | | no operating point | 0 | 0 | 0 |
| Line: fast end / slow end (ps) | | | | pull deck fails | 14.17 / 45.82 | 15.67 / 46.53 | 16.12 / 83.45 |
| Line: least overlap between the check levels (%, at least 6) | | | | | 13.7 | **4.79** | 34.7 |
| Model: lock cycles at 1.6 / 2.4 GHz (at most 2,000) | | | | fits stop | 1,124 / 1,276 | 1,116 / 1,272 | fits stop |
| Loop: static phase error (ps, at most 4) | | | | | 0.69 | 2.18 | |
| Loop: power (mW) / model against transistors (%) | | | | | 3.07 / 2.3 | 2.81 / 9.0 | |

The sign-off corners' own line, model and loop figures are in the sections above. These crossings ran on the line before the noise pass (single element, the earlier receiver and V-to-I) and were not run again on this release; the block figures at tt, ss and ff in the table are of that run too. Where a crossing shows no figure the bench stopped. Slow and cold: the operating points of the start control, the receiver and the phgen, of the start bench, of the line bench's pull deck and of the model fits' pump deck fail by every stepping method, so the model and loop benches stop in their fits. Passives at +15% at ff: the fits' pulse deck fails its operating point at code 0, so the model and loop benches stop. Passives at -15% at ss: every row is met except the line's overlap between the check levels, 4.79% against the 6% design target. Each is on the pending list with what was tried (`crossing_ss_cold`, `crossing_ff_passives_high`, `crossing_ss_passives_low_guard`), and `doc/failures.md` keeps them. The loop bench's missing-pulse events run only at tt, so those three rows give no value at the crossings, by design of the bench.

## Blocks

Block figures come from each block's own bench on its transistor schematic; the block notes in `doc/blocks/` hold the full tables and what was not run. The V-to-I's row comes from its block bench on the stage as committed (`make block-vtoi`, `build/dev/vtoi-tt`) and the receiver's from its bench on the wider receiver (`build/dev/inbuf-tt3`); the rows of the phgen and the tapbuf come from their block benches run on the cells before the noise pass at tt (`make crossings` with `--only tt,ss,ff`, `build/crossings/tt/BLOCK`); the other rows come from their benches on earlier runs and agree with that run's figures where it prints the same ones (PFD pulse 26.8 ps, pump 223 uW, `ckok` falling 1.19 ns after the clock stops, receiver 18.98 ps, divider 6.36 uW).

| Block | Figure at tt | Source |
|---|---|---|
| dactap_bias | 10.07 uA reference, 15.0 uW, starts in 9.0 ns | bias bench |
| dactap_vtoi | element current 69.5 uA at 0.15 V to 138.1 uA at 0.55 V, 641 uW, with the doubled line's load; pole from `vctrl` 2375 MHz, `vpb` follows vdd at 100 MHz within 0.30 of the ripple (0.29 and 0.26 at ss and ff) | V-to-I bench, `build/dev/vtoi-tt` (the stage as committed, with its reference filter) |
| dactap_pfd | gain 1.03, pulse 26.8 ps, no dead zone at +-5 ps, 12.9 uW | PFD bench |
| dactap_cp | 117.9 uA up and down at 0.35 V (code 2); pulse cap 64.9 ps up and 66.0 ps down (83.5 and 53.6 ps up at ss and ff); 223 uW pulsing at 2.4 GHz | pump bench, `build/dev/cp-c1-CORNER` |
| dactap_startctl | enables within 21 ps of the falling clock edge, 1.7 uW | start-control bench |
| dactap_lockdet | window 34.9 ps, `ckok` falls 1.19 ns after the clock stops (150 kohm presence resistors) | lock-detector bench, rerun at tt only |
| dactap_inbuf | 15.28 ps on both paths, 0.00 ps skew, 21.9 uW, each output loaded by two element inputs | receiver bench, `build/dev/inbuf-tt3` (19.19 and 12.41 ps at ss and ff) |
| dactap_phgen | 10.95 ps set and 11.85 ps reset delays, duty 50.22% at 2.4 GHz, 15.4 uW | phase-combiner bench |
| dactap_tapbuf | 18.07 ps rising and 18.27 ps falling delay, 21.7 ps rise on the sampler | buffer bench |
| dactap_div4 | divides by 4 at 1.6, 2.4 and 3.0 GHz, 49.9% duty, 6.4 uW | divider bench |

## Not yet covered

Every part of the specification is built; the corner crossings were not run again on the doubled line or on this pass's pump, detector and lock detector, and the README and datasheet have not had their release pass. The CI run on a clean clone of e4d85ac ended in SIGNOFF OPEN with 31 of 32 rows met and all four planted faults caught. The row `static_error_every_lock` is met at every corner (balance bench, 2.52, 3.07 and 2.55 ps), outside the 1.0 ps design target, and the model's static error lies within 0.12 ps of the transistors' at every corner. On the pending list, `signoff/pending`, which CI prints: the element current spreads from die to die by 6.8 to 10.4% against the 2% aimed at; the loop's bandwidth lies outside 35 to 70 MHz at two sweep steps at ss and eighteen at ff; the pump's jitter term is 189 to 238 fs against the 150 fs aimed at (the total meets its row); the pump's block bench runs at tt alone, and its cap reads 74.6 ps there against the 65 ps of its description; the stretch row on supply ripple reads 8.76 ps at ss against 3 ps; the mismatch and loop benches were not run again with every wire load doubled at tt and ff; slow and cold and the passives at +15% at ff stop the model and loop benches, and the passives at -15% at ss take the line's overlap below its design target (crossings of the earlier line); and the CI runs took 268.0 CPU minutes (e4d85ac) and 245.1 (bfd0fc4, a refactor later) against 150. The park of 32 logic cycles was sized by comparing the V-to-I start bench with the logic's sequence; no transistor bench runs the start from enable through the search. The element-spread run of the mismatch section, the drift study and the missing-pulse run at ss on transistors come from the line before the noise pass and were not run again. The lock transient plot shows the release before this pass.
