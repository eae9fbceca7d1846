# dactap

dactap is a delay-locked loop that gives an eight-way time-interleaved ADC its eight sampling clocks. It takes a 1.6 to 2.4 GHz input clock and delivers eight phases one eighth of a period apart (52.1 ps at 2.4 GHz), each through a buffer sized for one sub-ADC sampler. It is built on ASAP7 low-threshold FinFETs at 0.7 V, as hand-written SPICE subcircuits, with Modified Current Balanced Logic (MCBL) delay elements whose rising and falling delays match and whose supply current stays steady.

```
 clk_in ► inbuf ─┬─ lin ─► [dummy]─[MCBL 1]─ ... ─[MCBL 16]─[dummy load]
                 │                   taps 2..16 (rising edges)  │ tap16
                 │                   ► phgen (set/reset) ► tapbuf ► ph0..ph7 ► sampler models
                 └─ ref ─► [dummy] ─────────────────► pfd ◄─────┘
 startctl: flush, release, arm, clr │ up/dn   │ up/dn
 bias ─► vtoi ─► vpb (all MCBL)       cp ─► vctrl on C_ctrl   lockdet (ck, ref) ─► inwin, ckok
 div4 (clk_in/4) ─► logic clock: band, icp, park, fast, slow, start, status
```

## Results

The tables below are those of the first cut's line. The line has since been redesigned (V-to-I, bands, phase path, check levels, pump codes); the line bench's design runs on the new netlist are in the dactap datasheet, and the loop, model and mismatch benches have not yet run under sign-off on it.

The loop bench runs the model bench first at its corner, presets the band and pump code that the model's band search chose at 2.4 GHz, sets `vctrl` for a line 20 ps slower than a period, and runs the whole loop on the transistor schematics of every block until the phase error has settled by its test (the mean of the last 10 cycles differs from that of the 10 before by less than 0.05 ps), then measures the 40 cycles after that point. The model runs from the same start, and the two settling times are compared.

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

Run: `signoff run signoff/dactap.toml` on a clean clone of commit 7809ef3, loop bench at tt, ss and ff, transistors, stock ngspice, time steps of up to 2 ps, with the other benches sharing the eight cores. Rows marked model come from the model run from the same start inside the same bench. The model's settling is 8% from the transistors' at tt and 19% at ff, and 29% at ss, where the transistor loop's error falls more slowly as it shrinks than the model's pump predicts; that miss stands on the pending list. With 20 mV of supply ripple at 100 MHz at ss (a stretch row, limit 3 ps) the ripple jitter at the 8th tap is 18.0 ps, so that stretch row is missed (the first cut gave 20.4 ps).

The model bench (`make model`) fits the real-number model to short block simulations at its corner and runs it with the control logic from reset, with the preset codes (band 4, pump code 2). Figures from the model, with the logic:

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

Runs: `signoff sim signoff/dactap.toml model --corner tt` (and ss, ff), the three run side by side. G is the loop gain per reference cycle at the lock point, from the fitted equations. The lock point at ss and 1.6 GHz sits at the fast end of band 3, where G is 0.074, against the 0.12 that the pump code table aims for; it stands on the pending list (`loop_gain_least`). The logic bench (`make logic`) passes every case at the tt, ss and ff parameter sets (`failures = 0`, `no_band_flagged = 1`), and the reset test in Icarus finds no unknown output (`reset_unknowns = 0`). The model swept from 1.5 to 2.5 GHz in 1% steps (`make sweep`) locks at every frequency at every corner, within 1,116 to 1,280 input cycles.

The start bench (`start_errors = 0`) checks the first compare after release at line delays from 0.3 T to 2.5 T. The dactap datasheet, in the doc folder, has the logic, the model's equations and fitted parameters, the band ranges, the plots and the block figures.

Only a `signoff run` that ends in SIGNOFF PASS is signed off. The project is at SIGNOFF OPEN: the rows on the pending list (`signoff/pending`) are unmet or not built.

## Set-up and use

You need the tools of this machine: ngspice 45 with the ASAP7 models under `$PDK_ROOT/asap7`, Icarus Verilog 13, Python 3 with its `venv` module, GNU make, and `signoff`, the project's sign-off command. `signoff` is a tool the project needs: it builds nothing, but runs every bench at the typical, slow and fast corners and judges each figure against the specification. Only its last line SIGNOFF PASS means signed off. The Makefile installs the project's Python packages (`requirements.txt`) into a virtual environment under `build/venv` on first use, so a fresh clone needs no other step.

| Command | What it does |
|---|---|
| `make loop` | Runs the main job at the typical corner: the model bench, then the whole loop on transistors until settled, and prints its figures (two runs in parallel, the nominal supply and the stretch row's supply ripple; about 15 minutes on the stock ngspice). `CORNER=ss` or `CORNER=ff` picks another corner. |
| `make test` | Passes the tests of the project's own measurements and fits (seconds). |
| `make model` | Block fits and the model with the logic at one corner (about 3 minutes). |
| `make logic` | The logic bench around the committed parameter sets and the reset test (1 minute). |
| `make sweep` | The model from reset at 1.5 to 2.5 GHz in 1% steps at every parameter set (6 minutes). |
| `make params` | Remakes the committed parameter sets `model/params/*.sv` from model bench runs at tt, ss and ff. |
| `make signoff` | Runs `signoff run signoff/dactap.toml`, every bench at every corner. |
| `make bench-start` | Start control, PFD and line ends against line delays from 0.3 T to 2.5 T. |
| `make plots` | Redraws the datasheet's plots from the tt loop run of `make loop` (installs matplotlib into the environment). |
| `make block-NAME` | One block's own bench (`NAME` is bias, vtoi, pfd, cp, startctl, lockdet, inbuf, phgen, tapbuf or div4). |

CI runs `.ci/run`, which installs what the project uses, runs `make test`, runs `signoff run` whole, prints each bench run's minutes with their sum, and prints `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a block: eleven leaves, and the parents `dactap_vcdl` and `dactap_core`, which only instance leaves |
| `rtl/` | The control logic `dactap_ctrl`, synthesisable SystemVerilog |
| `model/` | The real-number model, one SystemVerilog module a block, its fit script and the committed parameter sets |
| `benches/` | The bench script (`dactap_bench.py` with one module a bench), the fit decks, the model and logic testbenches, the start bench, the sampler model, block benches and behavioural stand-ins |
| `signoff/` | The specification's locked limits, the configuration and the pending list |
| `tests/` | Tests of the measurements and fits, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `tools/` | The design-time runner, the pump code table and the plots |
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
