# dactap datasheet

dactap locks a line of 16 MCBL elements to one period of a 1.6 to 2.4 GHz input clock and delivers eight phases one eighth of a period apart. This first cut is built on transistors in every block and closes its loop at the typical, slow and fast corners at 2.4 GHz. Every figure below names the run that made it and whether it comes from transistors or from the model. No figure comes from an extracted layout: on ASAP7 nothing analog is drawn.

## Operating conditions

| Corner | Models | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 0.70 V | 25 C | nominal |
| ss | slow | 0.665 V | 125 C | +15% |
| ff | fast | 0.735 V | -40 C | -15% |

Every local net carries 0.15 fF of wire load.

## Loop at 2.4 GHz

The loop bench presets the band that holds T/16 with the most margin at its corner, sets `vctrl` for a line 20 ps slower than a period, and runs 80 input cycles on the transistor schematics of every block. Figures are over the last 40 cycles.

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

The figures come from the runs `signoff sim signoff/dactap.toml loop --corner tt` (and ss, ff), on transistors, with time steps of up to 2 ps. The tt and ss runs used the faster ngspice build of the design machine; the ff run used the stock build that CI runs, which takes 4 to 5 times as long, so its bench time is the one that CI sees.

The start error differs from 20 ps by up to 2.4 ps because the preset comes from a short line of four elements, which lacks part of the full line's loads. The spacings are those of one cycle in lock, on transistors without mismatch; the spacing row of the specification is judged under mismatch by a bench that is not built yet.

## Element delay

The loop bench measures a short line (dummy, four elements, dummy load, with the tap loads of two phase combiners) with `vctrl` at five points from 0.15 V to vdd - 0.15 V in every band. Element delay in ps, fast end to slow end, transistors:

| Band | tt | ss | ff |
|---|---|---|---|
| 0 | 16.77 to 21.89 | 22.88 to 27.97 | 12.56 to 17.10 |
| 1 | 19.83 to 26.22 | 27.53 to 33.94 | 14.51 to 20.08 |
| 2 | 23.69 to 31.52 | 33.41 to 41.34 | 16.99 to 23.71 |
| 3 | 27.23 to 36.37 | 38.90 to 48.22 | 19.21 to 26.96 |
| 4 | 31.87 to 42.64 | 45.86 to 56.80 | 22.23 to 31.31 |
| 5 | 35.57 to 47.66 | 51.53 to 63.82 | 24.54 to 34.67 |
| 6 | 39.76 to 53.30 | 57.77 to 71.31 | 27.23 to 38.57 |
| 7 | 43.49 to 58.32 | 63.40 to 78.13 | 29.59 to 41.98 |

These come from the line sweeps of the same runs. The specification's range rows (26.0 ps or less at the fast end, 39.1 ps or more at the slow end, at every corner) are judged by the line bench, which is not built yet. On these short-line sweeps the ends would hold at the three corners (22.9 ps at the fast end at ss, 42.0 ps at the slow end at ff), but the least overlap of adjacent bands is 8.3% at ss (bands 1 and 2) against the 10% the specification asks, while it is 39.6% at tt and 55.5% at ff. The overlap row is therefore expected to miss at ss until the band steps are resized. The crossings of corners (slow and cold, fast and hot at low supply) have not been run.

![Element delay against vctrl at tt](img/tuning_curves.png)

The plot is made by `tools/plots.py` from the tt loop bench run and is committed with its generator.

## Start control

The start bench (`make bench-start`) sets the line delay between the dummy element and element 16 to 0.3, 0.9, 1.1, 1.9 and 2.5 T with an ideal bench delay, and runs two trials at each, the second after a flush with edges still in the line. Every `late` flag and every first pump pulse is right (`start_errors = 0`, transistors): at tt in the run `signoff sim signoff/dactap.toml start --corner tt` on the stock ngspice build with steps of up to 2 ps (4.6 minutes), and at ss and ff in the same runs made earlier with steps of up to 0.5 ps. CI runs it at all three corners.

![Lock from a 20 ps start error at tt](img/lock_transient.png)

## Blocks

Block figures come from each block's own bench on its transistor schematic; the block notes in `doc/blocks/` hold the full tables and what was not run.

| Block | Figure at tt | Source |
|---|---|---|
| dactap_bias | 10.07 uA reference, 15.0 uW, starts in 9.0 ns | bias bench |
| dactap_vtoi | element current 96.4 uA at 0.15 V to 141.4 uA at 0.55 V, 599 uW | V-to-I bench |
| dactap_pfd | gain 1.03, pulse 26.8 ps, no dead zone at +-5 ps, 12.9 uW | PFD bench |
| dactap_cp | 117.9 uA up and 117.8 uA down at 0.35 V (code 2), worst mismatch 1.2%, 134.5 uW | pump bench |
| dactap_startctl | enables within 21 ps of the falling clock edge, 1.7 uW | start-control bench |
| dactap_lockdet | window 34.9 ps, `ckok` falls 1.58 ns after the clock stops | lock-detector bench |
| dactap_inbuf | 18.98 ps on both paths, 0.00 ps skew, 7.2 uW | receiver bench |
| dactap_phgen | 23.5 ps set and reset delays, duty 50.02%, 10.4 uW | phase-combiner bench |
| dactap_tapbuf | 21.8 ps delay, 22.3 ps rise on the sampler, 15.8 uW | buffer bench |
| dactap_div4 | divides by 4 at 1.6, 2.4 and 3.0 GHz, 49.9% duty, 6.4 uW | divider bench |

## Not yet covered

The line bench over every corner, the mismatch bench, the real-number model with its jitter budget, the control logic and its flow, the planted faults and the wire-load study are not built yet. Their rows stand on the pending list, `signoff/pending`, which CI prints.
