# MCBL delay element (dactap_mcbl)

`dactap_mcbl` is one element of the delay line, two cascaded pseudo-NMOS stages with degenerated PMOS current sources whose gates are `vpb`.

## Matching

The phases are built from rising edges of the taps, so the devices that time a rising `out` weigh most: the pull-down that receives the incoming ramp (sixteen one-fin instances) and the second source that ramps `out` up (ten one-fin units of 12 kohm, the same current as the first source's five two-fin units of 6 kohm). With only the elements drawn, the rising delay of one element spread by 0.63 ps at tt against 0.94 ps with eight two-fin pull-downs and five source units (design runs of the mismatch bench's element spread at tt over seeds 1 to 3, on the first cut's line with each version of the element); on this release `make elements` over ten seeds gives 0.76 ps rising and 1.02 ps falling (`build/dev/mismatch-tt-elements14`). The dummy inverter on `outb` (16 nmos and 4 pmos fins) equals the two phgen inputs of an even tap.

The band tables below were made before the phgen inputs grew from 4 to 20 fins a tap, with a fixed capacitor of 2.55 fF and band capacitors of 1.05, 2.05 and 3.75 fF; they were not made again. With the heavier taps the fixed capacitors went to 2.15 fF, and then, because the whole line at ss locked band 0 past the fast check level (mismatch bench), to 1.65 fF, with the band capacitors 7% larger (1.12, 2.19 and 4.01 fF). The line bench at tt, ss and ff on this release (`benches/dactap_bench.py line --dev CORNER --tag=-s14`, runs `build/dev/line-CORNER-s14`) gives 16.66, 22.11 and 13.10 ps at the fast end, 59.36, 75.84 and 46.08 ps at the slow end, and a least overlap of 58.8%, 32.0% and 72.8%; the datasheet holds each band's range.

## Band and fixed capacitors

Each of the two internal nodes (`outb` and `out`) carries a fixed capacitor (2.55 fF when the tables below were made, 1.65 fF now) and three band capacitors (1.05, 2.05 and 3.75 fF when the tables were made, 1.12, 2.19 and 4.01 fF now), each switched to vss by an NMOS driven by `b0`, `b1` or `b2` (nfin 2, 4 and 8). All values are multiplied by `cfac`. Both nodes carry equal load, so the rising and falling delays stay equal in every band.

The bits are not binary. The wider switches of bits 1 and 2 add load of their own, so the 2.05 and 3.75 fF bits give about 2.2 and 4.3 times the delay step of bit 0 at ss. Bit 0 is a little short of an equal step so that bands 0 and 1 still tile between check levels 70 mV inside the control range at ss. The fixed capacitor set the fast end of band 0 at ss to 24.8 ps in the tables below; it is 22.1 ps now.

Against the first cut (2.2 fF fixed, 1.2, 2.4 and 4.8 fF bits) the band steps are about 20% smaller and the fixed load is larger. With the wider fine range of the V-to-I stage this raises the least overlap at ss from 8% to 46%. By the search rules applied to this table, band 2 holds T/16 at 2.4 GHz and tt, as in the first cut, and its nodes carry 4.6 fF of capacitors behind the same switch as before. The lock point moves from 0.370 V to about 0.368 V, so the node capacitance and the element current there (about 126 uA on the V-to-I testbench) stay where the random jitter budget assumed them.

## Band table

The figures come from the transistor schematic on the short-line sweep of `benches/line.py` (dummy, four elements, dummy load, with the receiver, bias, V-to-I stage and the tap loads of two phase combiners), run as `line.characterise(runs.dev_run('line', CORNER, '-tune'))` at each corner. The element delay is that of the four inner elements divided by four, at `vctrl` = vdd - 0.15 V (fast end) and 0.15 V (slow end).

| Band | tt | ss | ff |
|---|---|---|---|
| 0 | 17.98 to 26.09 | 24.78 to 32.45 | 13.51 to 21.22 |
| 1 | 20.71 to 30.42 | 28.95 to 38.25 | 15.29 to 24.34 |
| 2 | 23.95 to 35.42 | 33.90 to 44.95 | 17.41 to 27.98 |
| 3 | 26.97 to 40.09 | 38.61 to 51.31 | 19.34 to 31.31 |
| 4 | 29.77 to 44.29 | 42.81 to 56.83 | 21.21 to 34.41 |
| 5 | 32.89 to 49.07 | 47.64 to 63.29 | 23.19 to 37.80 |
| 6 | 36.35 to 54.25 | 52.85 to 70.10 | 25.43 to 41.59 |
| 7 | 39.52 to 59.04 | 57.66 to 76.42 | 27.46 to 45.02 |

Element delay in ps, fast end to slow end. Every corner covers 26.0 to 39.1 ps. The design targets hold: 24.78 ps at the fast end of band 0 at ss (target 25.4 ps) and 45.02 ps at the slow end of band 7 at ff (target 39.7 ps).

The overlap of bands k and k+1 is the slowest delay of band k minus the fastest of band k+1, over the narrower band's span.

| Bands | tt | ss | ff |
|---|---|---|---|
| 0, 1 | 66.4 | 45.7 | 76.9 |
| 1, 2 | 66.6 | 46.8 | 76.6 |
| 2, 3 | 73.6 | 57.4 | 81.8 |
| 3, 4 | 78.6 | 66.9 | 84.4 |
| 4, 5 | 78.5 | 65.5 | 85.0 |
| 5, 6 | 78.7 | 66.7 | 84.7 |
| 6, 7 | 82.3 | 72.1 | 87.4 |

Overlap in percent. The least is 45.7% at ss (bands 0 and 1), 66.4% at tt (bands 0 and 1), 76.6% at ff (bands 1 and 2), against the 10% of the specification.

The bands also tile the range between check levels moved inside the control range. With the levels 40 mV inside each end, the delay of band k at the slow level exceeds that of band k+1 at the fast level by at least 1.71 ps at ss, 3.55 ps at tt and 4.24 ps at ff. With the levels 70 mV inside, the least margin is 0.36 ps at ss (bands 0 and 1), 2.17 ps at tt and 2.97 ps at ff. These margins are interpolated linearly between the five `vctrl` points of the sweep, so treat the 70 mV figure at ss as marginal.

## Not run

The band table was not run at the crossings of corners (slow and cold, fast and hot at low supply, passives against transistors), nor with mismatch. The tiling figures above were judged at guards of 40 and 70 mV, before the check levels were chosen (0.55 and 0.27 vdd).
