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

Figures from the loop bench (`make loop`), run on the transistor schematics of every block at 2.4 GHz with the band and pump code preset and the loop started 20 ps away from lock. Rows not listed here are not built yet and stand on the pending list (`signoff/pending`).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Band chosen (margin to T/16, ps) | | 2 (2.4) | 0 (1.9) | 4 (3.8) |
| Start error (ps) | | +18.3 | +20.5 | +17.6 |
| Locked | 1 | 1 | 1 | 1 |
| Static phase error (ps) | at most 4 | 0.37 | 1.13 | 0.70 |
| Ripple jitter at the 8th tap, peak to peak (ps) | at most 1 | 0.005 | 0.628 | 0.001 |
| Power (mW) | at most 6 at tt | 3.08 | 2.20 | 3.91 |
| Settling to 10% of the step (ns) | | 5.1 | 12.7 | 4.1 |
| Worst spacing error in lock, no mismatch (ps) | | 0.86 | 0.52 | 0.30 |
| Bench time (minutes) | | 4.8 | 4.6 | 21.7 |

Runs: `signoff sim signoff/dactap.toml loop --corner tt` (and ss, ff), transistors, with time steps of up to 2 ps; tt and ss on the faster ngspice build of the design machine, ff on the stock build that CI runs (4 to 5 times as long). The start bench (`start_errors = 0` at tt with steps of up to 2 ps, and at ss and ff in earlier runs with steps of up to 0.5 ps) checks the first compare after release at line delays from 0.3 T to 2.5 T. With 20 mV of supply ripple at 100 MHz at ss (a stretch row, limit 3 ps) the ripple jitter is 20.4 ps, so that stretch row is missed. The dactap datasheet, in the doc folder, has the band ranges, the plots and the block figures.

Only a `signoff run` that ends in SIGNOFF PASS is signed off. The project is at SIGNOFF OPEN: the rows on the pending list are unmet or not built.

## Set-up and use

You need the tools of this machine: ngspice 45 with the ASAP7 models under `$PDK_ROOT/asap7`, Python 3 with NumPy, GNU make, and `signoff`, the project's sign-off command. `signoff` is a tool the project needs: it builds nothing, but runs every bench at the typical, slow and fast corners and judges each figure against the specification. Only its last line SIGNOFF PASS means signed off.

| Command | What it does |
|---|---|
| `make loop` | Runs the main job: the whole loop on transistors at the typical corner, and prints its figures (two runs in parallel, the nominal supply and the stretch row's supply ripple: about 5 minutes on the faster ngspice build of the design machine, about 22 on the stock build that CI runs). `CORNER=ss` or `CORNER=ff` picks another corner. |
| `make test` | Passes the tests of the project's own measurements (seconds). |
| `make signoff` | Runs `signoff run signoff/dactap.toml`, every bench at every corner. |
| `make bench-start` | Start control, PFD and line ends against line delays from 0.3 T to 2.5 T. |
| `make bench-behavioural` | The loop with every block replaced by its behavioural stand-in. |
| `make plots` | Redraws the datasheet's plots from the tt loop run of `make loop` (needs matplotlib). |
| `make block-NAME` | One block's own bench (`NAME` is bias, vtoi, pfd, cp, startctl, lockdet, inbuf, phgen, tapbuf or div4). |

CI runs `.ci/run`, which installs what the project uses, runs `make test`, runs `signoff run` whole, and prints `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a block: eleven leaves, and the parents `dactap_vcdl` and `dactap_core`, which only instance leaves |
| `benches/` | The loop bench script, the start bench, the sampler model, block benches and behavioural stand-ins |
| `signoff/` | The specification's locked limits, the configuration and the pending list |
| `tests/` | Tests of the measurements, with their inputs in `tests/cases/` |
| `doc/` | Block notes, the design review table and the design failures |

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

The PFD's `clr` and the lock detector's ungated `ck` were added after a second review of the plan: an edge that drains from the line after a flush must not leave `dn` set, and a flush must not look like a lost clock (see Design review, cases S1 and S3).
