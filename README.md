# dactap

dactap is a delay-locked loop that gives an eight-way time-interleaved ADC its eight sampling clocks. It takes a 1.6 to 2.4 GHz input clock and delivers eight phases one eighth of a period apart (52.1 ps at 2.4 GHz), each through a buffer sized for one sub-ADC sampler. It is built on ASAP7 low-threshold FinFETs at 0.7 V, as hand-written SPICE subcircuits, with Modified Current Balanced Logic (MCBL) delay elements whose rising and falling delays match and whose supply current stays steady.

```
 clk_in ► inbuf ─┬─ lin ─► [dummy]─[MCBL 1]─ ... ─[MCBL 16]─[dummy load]─┐ fb
                 │                   taps 2..16 (rising edges)            │
                 │                   ► phgen (set/reset) ► tapbuf ► ph0..ph7 ► sampler models
                 └─ ref ─► [dummy]─[dummy load] ──────────► pfd ◄─────────┘
 startctl: flush, release, arm, clr │ up/dn   │ up/dn
 bias ─► vtoi ─► vpb (all MCBL)       cp ─► vctrl on C_ctrl   lockdet (ck, ref) ─► inwin, ckok
 div4 (clk_in/4) ─► logic clock: band, icp, park, fast, slow, start, status
```

## Results

Every figure below names the run that made it, and all come from the transistor schematics of this release on the stock ngspice, except where a row says model or estimate. This release's pass (the loop's gain in lock, and a CI that passes on any clean machine) was closed by the CI run on a clean clone of 8b309bd with an empty HOME and a PATH of system directories only, as a new machine has it (the system's Python 3.13). It ended in SIGNOFF OPEN after 37 minutes on eight cores, with 224.2 CPU minutes for every child, faults included, against 150 and nothing else running: 34 of its 35 rows met, the element current's spread on the pending list, and all four planted faults caught. The CI run on a clean clone of c3d85d0 (the same code, documents aside) in the developers' own environment, whose `python3` is a version manager's 3.11.7, ended the same way (SIGNOFF OPEN, 34 of 35 rows, four faults caught, `committed_set_current = 1` at every corner, every loop figure the same to the printed digit) in 41 minutes and 247.2 CPU minutes, while plots were drawn and documents edited beside it.

**Loop at 2.4 GHz** (loop bench of the CI run on a clean clone of 8b309bd; the model on the committed parameter set of each corner; the model's band and pump code, the whole loop on transistors from the model's lock point for 48 cycles in lock, then one pulse of charge into `vctrl` that steps the line 20 ps slower than a period, run until the error has settled by its test, then 24 cycles measured; the model run again from the transistors' first full compare after the step):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Band and pump code, the model's choice |  | 3, 3 | 1, 3 | 6, 2 |
| Start error after the step, transistors / model run from it (ps) |  | +19.68 / +19.69 | +19.30 / +19.30 | +20.22 / +20.21 |
| Locked | 1 | 1 | 1 | 1 |
| Static phase error, transistors / model (ps) | at most 4 | +0.00 / +0.08 | -1.11 / -1.11 | +0.69 / +0.53 |
| Ripple jitter at the 8th tap, peak to peak (ps) | at most 1 | 0.003 | 0.002 | 0.009 |
| Power (mW) | at most 6 at tt | 5.28 | 3.97 | 6.76 |
| Model against transistors, settling from the same start (%) | at most 20 | 5.9 | 15.0 | 7.7 |
| Tail time constant, transistors / model (cycles) |  | 5.69 / 6.64 | 7.04 / 8.20 | 7.58 / 7.22 |
| Loop bandwidth from the tail, transistors / model (MHz) | 35 to 70, design target | 61.6 / 53.4 | 50.6 / 43.9 | 47.2 / 49.4 |
| Model against transistors, tail time constant (%) | at most 20 | 16.7 | 16.4 | 4.7 |

The loop used to start off lock at release, and its tail then ran up to 1.6 times as fast as the model's at tt and ss (4.61 and 6.23 against 6.84 and 9.33 cycles, CI run on a clean clone of 6435df0): the bias and the V-to-I's filtered reference are kicked when the line and the pump begin to switch and relax over some 25 ns, and that drift sped the transistors' approach. The pump's gain near balance, which the fits now take from trains of equal compares at -2 and 0 ps, is 9% over its stepped gain at ss and the same within 1% at tt and ff (design runs, Design failures). At 1.6 GHz at ss and ff and at 1.87 and 2.29 GHz at ss (recorded design runs `build/dev/loop-CORNER-F`, transistors) the model settles within 15.1, 3.5, 14.1 and 17.0% of the transistors and its tail within 16.7, 29.1, 15.1 and 18.3%; the transistors' bandwidth there is 57.8, 124.0, 54.0 and 45.7 MHz, ff at 1.6 GHz outside 35 to 70 MHz (datasheet).

**Static phase error at every lock point** (balance bench of the CI run on a clean clone of 8b309bd: detector and pump on transistors, fed through the reference dummy and the line's last element, `vctrl` held from 0.15 V to vdd - 0.15 V at every pump code the code table assigns, the nominal die and ten seeds with every device of the pump and detector drawn): worst 2.52, 2.92 and 2.55 ps at tt, ss and ff against 4 ps (design target 1.0 ps, missed), the nominal die within 1.43, 1.35 and 1.53 ps. Every fixed-seed die at its own lock in the mismatch bench of the same run lies within -1.95, -3.13 and +2.01 ps (row `static_error_each_die`, -4 to +4 ps).

**Random jitter, estimate** (jitter bench of the CI run on a clean clone of 8b309bd, from simulated sensitivities and device noise, not a noise simulation): 403, 430 and 383 fs at tt, ss and ff against 500 fs and the design target of 440 fs. By source at tt / ss / ff against the plan's budget: the line's thermal noise 229 / 310 / 169 fs (budget 310), its flicker noise 4 / 5 / 3 (50), the V-to-I and bias through `vpb` 225 / 203 / 236 (150, over it), the pump 232 / 193 / 244 (150, over it: its codes at 2.4 GHz carry 94 and 123 uA onto 0.35 pF; pending row `pump_jitter_term`), the receiver and reference path 74 / 101 / 54 (120).

**Line and bands** (line bench of the CI run on a clean clone of f533a67; with every wire load doubled, design runs `build/dev/line-CORNER-lineB-w2`):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Fast end, least over bands (ps) | at most 26.0 | 15.46 | 20.63 | 12.01 |
| Slow end, greatest over bands (ps) | at least 39.1 | 60.59 | 74.34 | 49.58 |
| Least overlap of adjacent bands (%) | at least 10 | 71.8 | 52.7 | 81.7 |
| Least overlap between the check levels, 0.15 / 0.3 fF (%) | at least 6, design target | 21.1 / 22.6 | 9.1 / 10.7 | 33.2 / 35.0 |
| Band and margin around T/16 at 2.4 GHz (ps) | | 3, 1.97 | 1, 1.39 | 6, 2.71 |

**Phases and dies under mismatch** (mismatch bench of the CI run on a clean clone of 8b309bd, ten seeds of 20 mV threshold draws on every device instance, each die at its own lock: its drawn detector and pump balanced at its lock point and code):

| Figure | Limit | tt | ss | ff | ss, 0.3 fF |
|---|---|---|---|---|---|
| Spacing error, worst over phases and seeds (ps) | at most 4 | 2.38 | 3.64 | 2.11 | 3.91 (stretch) |
| Duty error, worst over phases and seeds (%) | at most 2 | 0.72 | 1.06 | 0.72 | 1.17 (stretch) |
| Lock error of every die at its own lock, signed worst (ps) | -4 to +4 | -1.95 | -3.13 | +2.01 | -3.53 |
| Dies with no band / outside their guard | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Element current spread over 24 dies, one sigma (%) | at most 2, design target | 8.8 | 6.8 | 10.4 | 6.8 |

With one device class drawn at a time at tt, on the release before the pump's balance pass (`make classes`, design run `build/dev/mismatch-tt-classes`), the spacing error is 0.31 ps from the receiver, 1.51 ps from the elements, 2.13 ps from the phase generators and 1.08 ps from the buffers.

**Model with the logic** (model bench of the CI run on a clean clone of 8b309bd; model): lock from reset in 1,332, 1,340 and 1,200 input cycles at 1.6 GHz and 1,320, 1,320 and 1,336 at 2.4 GHz at tt, ss and ff, against 2,000; the fresh fits give the committed parameter sets within the sets' tolerance at every corner (row `committed_set_current`). The loop's bandwidth, with the pump's gain near balance, at the lock points of 1.6, 2.0 and 2.4 GHz is 42.3, 64.5 and 49.7 MHz at tt, 46.2, 47.2 and 40.3 MHz at ss, and 89.9, 63.8 and 46.4 MHz at ff. `make sweep` (design run of this pass, `build/sweep-near.log`, model) locks at every frequency from 1.5 to 2.5 GHz in 1% steps at every committed set, and from 1.6 to 2.4 GHz the bandwidth lies inside 35 to 70 MHz at 42, 42 and 20 of the 42 steps at tt, ss and ff with the code table made again from the gain near balance (pending row `loop_gain_least`); the missing-pulse guard holds at every step. The logic bench of the same CI run passes every case at every set, the dies between two bands and beyond a band's reach included.

**Logic through the stock flow** (flow bench of the CI run on a clean clone of 8b309bd; `dactap_ctrl` through the stock OpenROAD flow on asap7 at `ck4` of 600 MHz, then timed routed at the slow and fast libraries with a 5% derate): no violation after detailed routing, worst setup slack 0.357 ns (slow library), worst hold slack 0.013 ns (fast library).

**Corner crossings** (`make crossings`, outside CI, transistors and the model fitted at each crossing): at fast and hot at 0.665 V the start, line, model and loop benches meet every row (static phase error 0.69 ps, model against transistors 2.3%), and so do they at ss with the passives at -15% except the line's overlap between the check levels (4.79% against its 6% design target); at slow and cold (-40 C) several decks find no operating point, and at ff with the passives at +15% the fits' pulse deck finds none, so the model and loop benches stop there. The datasheet has the table; the misses are on the pending list. The crossings ran on the line before the noise pass (single element, the earlier receiver and V-to-I) and were not run again on this release, whose pump, detector and lock detector are new.

The dactap datasheet, in the doc folder, has the logic, the model's equations and fitted parameters, the band ranges and their overlap between the check levels, the drift study, the study with every wire load doubled, the jitter budget by source, the plots and the block figures, and says what was not run again.

What is not met stands in `signoff/pending`, which CI prints: the element current's spread; the crossings that stop or miss (slow and cold, the passives at +15% at ff, the line's overlap with the passives at -15% at ss); the loop's bandwidth at 22 sweep steps at ff; the study with every wire load doubled not run again at tt and ff; the stretch row on supply ripple; the 1.0 ps design target of the static phase error (the row's 4 ps is met at every corner); the pump's jitter term; the pump's block bench at ss and ff; and the CI run's CPU minutes (224.2 on the clean clone of 8b309bd against 150). The estimated random jitter is met at every corner, and the model's static error lies within 0.16 ps of the transistors' at every corner. Every die's static error with the lock window, then the corner crossings on this release and the release pass of the README and datasheet, are the next issues'.

Only a `signoff run` that ends in SIGNOFF PASS is signed off. The project is at SIGNOFF OPEN: the rows on the pending list are unmet.

## Set-up and use

You need the tools of this machine: ngspice 45 with the ASAP7 models under `$PDK_ROOT/asap7`, Icarus Verilog 13, the stock OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout, Python 3 with its `venv` module, GNU make, and `signoff`, the project's sign-off command. `signoff` is a tool the project needs: it builds nothing, but runs every bench at the typical, slow and fast corners and judges each figure against the specification. Only its last line SIGNOFF PASS means signed off. The Makefile installs the project's Python packages (`requirements.txt`, every package pinned to one version; the plots' packages in `requirements-plots.txt`) into a virtual environment under `build/venv` on first use, so a fresh clone needs no other step. The committed parameter sets are fitted again by the loop bench and compared with a fresh fit by the model bench, so the fit must give the same numbers on every machine: numpy 2.4.6 under Python 3.11 and under the system's 3.13 fits the committed block figures to the committed sets digit for digit at tt, ss and ff, and the sets are compared within 1e-4, or 1e-6 of each parameter's largest magnitude, so that a term that is zero by construction may differ in float noise.

| Command | What it does |
|---|---|
| `make loop` | Runs the main job at the typical corner: the model's lock runs on the committed parameter set of the corner (fitted again from its kept block figures; the blocks are simulated only at conditions with no committed set), then the whole loop on transistors from the model's lock, 48 cycles in lock, a step of 20 ps and its settling, and prints its figures beside the model's from the same start (two runs in parallel, the nominal supply and the stretch row's supply ripple). `CORNER=ss` or `CORNER=ff` picks another corner. |
| `make test` | Passes the tests of the project's own measurements and fits (seconds). |
| `make model` | Block fits and the model with the logic at one corner (about 6 CPU minutes). |
| `make line` | The line bench at one corner: every band over the control range, the search's band and margin at 1.6, 2.0 and 2.4 GHz, and a supply step (about 3 CPU minutes). |
| `make jitter` | The jitter bench at one corner: charge kicks and `vpb` steps on a short line at the model's 2.4 GHz lock point, `.noise` of its nodes, of `vpb` under the line's gates and of the pump, and the estimated random jitter by source (about 4 CPU minutes). |
| `make mismatch` | The mismatch bench at one corner: ten seeds of threshold draws, spacing and duty in lock (about 8 to 11 CPU minutes). |
| `make mismatch-seeds` | The mismatch bench on ten other seeds (11 to 20) at one corner, into `build/dev/mismatch-CORNER-seeds` (13.4 CPU minutes at ss). |
| `make classes` | The mismatch bench with one device class drawn at a time (receiver, MCBL, phgen, tapbuf), ten seeds each, at one corner (37 CPU minutes at tt). |
| `make elements` | The rising and falling delay spread of one element over ten seeds, at one corner (about 17 CPU minutes). |
| `make drift` | The short line with the supply 5% up and down and a 30 C step at every corner, for the check levels' guard. |
| `make wire` | The line, mismatch and loop benches with every wire load doubled, at one corner. |
| `make logic` | The logic's unit bench and reset test, then, if the unit bench passes, the logic around the committed parameter sets (about 9 minutes). |
| `make flow` | The logic through the stock OpenROAD flow on asap7 (`flow/config.mk`, `flow/constraint.sdc`), then the routed design timed at the slow and fast libraries with a 5% derate (about 3.5 CPU minutes). |
| `make crossings` | Outside CI: every block bench and the start, line, model and loop benches at slow and cold, fast and hot at low supply, and the passives at -15% at ss and +15% at ff (`JOBS=4` runs at once; about 150 CPU minutes); summary in `build/crossings/summary.md`. |
| `make sweep` | The model from reset at 1.5 to 2.5 GHz in 1% steps at every parameter set, with G, the bandwidth and the missing-pulse guard at each lock point (about 6 minutes on three workers). |
| `make params` | Remakes the committed parameter sets `model/params/*.sv` from model bench runs at tt, ss and ff, and keeps beside each the block figures it was fitted from and the conditions they were simulated at (`model/params/*.inputs.json`), from which the loop bench fits the set again instead of simulating the blocks. |
| `make signoff` | Runs `signoff run signoff/dactap.toml`, every bench at every corner. |
| `make bench-start` | Start control, PFD and line ends against line delays from 0.3 T to 2.5 T. |
| `make plots` | Redraws the datasheet's plots from the tt loop run of `make loop` (installs the pinned packages of `requirements-plots.txt` into the environment). |
| `make block-NAME` | One block's own bench (`NAME` is bias, vtoi, vtoi_start, pfd, cp, startctl, lockdet, inbuf, phgen, tapbuf or div4). |

The balance bench and the model fits' pump charge and detector timing runs are plain ngspice decks under `benches/` (`balance_tb.sp`, `balance_pins_tb.sp` with `balance_pump.sp`, `fit_pulse_tb.sp` with the same pump file, and `fit_timing_tb.sp`). The scripts only set their `.param` line and stop time, write the edge tables of the pulse and timing decks, search and analyse. To run one by hand, run its bench once, then go to the run folder, which holds the corner's `header.spice`, `cells.spice` and the point's deck, and run it with `ngspice -b`, for example `cd build/dev/fit-tt && ngspice -b pulse_2_2.sp` after `build/venv/bin/python benches/fitdecks.py --dev tt`.

CI runs `.ci/run`, which installs what the project uses, runs `make test`, runs `signoff run` whole, prints each bench run's CPU minutes (its own and those of the simulators it waited for) with their sum, the CPU minutes of every child against the budget of 150, and `signoff/pending`. It must pass on a clean clone with an empty HOME and a PATH of system directories only, as a new machine has it:

```
d=$(mktemp -d) && git clone -q . $d/main && cp -r ../shared $d/shared && (cd $d/main && env -i PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin PDK_ROOT="$PDK_ROOT" HOME=$(mktemp -d) CI=true bash .ci/run < /dev/null)
```

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a block: eleven leaves, and the parents `dactap_vcdl` and `dactap_core`, which only instance leaves |
| `rtl/` | The control logic `dactap_ctrl`, synthesisable SystemVerilog |
| `flow/` | The stock OpenROAD flow's configuration and constraints for `dactap_ctrl` on asap7, and the timing script of the routed design |
| `model/` | The real-number model, one SystemVerilog module a block, its fit script and the committed parameter sets |
| `benches/` | The bench script (`dactap_bench.py` with one module a bench), the fit decks, the model and logic testbenches, the start bench, the sampler model, block benches and behavioural stand-ins |
| `signoff/` | The specification's locked limits, the configuration and the pending list |
| `tests/` | Tests of the measurements and fits, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `tools/` | The design-time runner, the crossings runner, the pump code table and the plots |
| `doc/` | The datasheet, block notes, the design review table and the design failures |

## Blocks

| Block | Function | Ports (besides vdd, vss) |
|---|---|---|
| dactap_bias | Beta multiplier with start-up | en, vbn |
| dactap_vtoi | V-to-I from `vctrl`, mirrored to the line | vctrl, vbn, vpb |
| dactap_mcbl | One MCBL element, band capacitors on both nodes | in, out, vpb, b0, b1, b2 |
| dactap_phgen | Set-reset combiner of rising edges | set, rst, ph |
| dactap_tapbuf | Two-inverter tapered phase buffer | in, out |
| dactap_inbuf | Input receiver, matched line and reference outputs | ck, en_line, en_ref, lin, ref |
| dactap_pfd | Phase-frequency detector with a delayed reset and a clear | ref, fb, clr, up, upb, dn, dnb |
| dactap_cp | Current-steering pump, 2-bit current, park, fast and slow pulls | up, upb, dn, dnb, vbn, i0, i1, en, park, fast, slow, vctrl |
| dactap_startctl | Flush, release and arm sequence, first-compare result | ck, start, up, dn, en_line, en_ref, clr, late |
| dactap_lockdet | Window check on the PFD pulses, input-clock presence | ck, ref, up, dn, inwin, ckok |
| dactap_div4 | Divide-by-four for the logic clock, with reset | ck, rst, ck4 |
| dactap_ctrl (logic) | Start-up sequencer, band search, lock detection, registers | ck4, rst_n, late, inwin, ckok, register port, bias_en, pump_en, park, fast, slow, start, icp, band, locked |

The PFD's `clr` and the lock detector's ungated `ck` were added after a second review of the plan: an edge that drains from the line after a flush must not leave `dn` set, and a flush must not look like a lost clock (see Design review, cases S1 and S3).
