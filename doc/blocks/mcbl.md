# MCBL delay element (dactap_mcbl)

`dactap_mcbl` is one element of the delay line, two cascaded pseudo-NMOS stages with degenerated PMOS current sources whose gates are `vpb`. The element runs at twice the current of the first release, and every capacitor on its two nodes is doubled with it, so that the delay stays where it was while the variance of the line's thermal jitter halves (see the architecture's section Timing budget taken together). `vpb` and the current of one source unit are unchanged. At tt with `vctrl` at 0.37 V one element draws 258 uA against 129 uA in the first release (operating points in `build/dev/line-tt-lineB-vol`), so the line's 1.26 mW at tt becomes about 2.5 mW. The loop's power has not been measured with the doubled element.

## Ports

| Port | Function |
|---|---|
| `in` | Input, from the previous element or the receiver |
| `out` | Output, to the next element and, on even taps, to two phase generator inputs |
| `vpb` | Gate bias of every PMOS source, from the V-to-I stage |
| `b0`, `b1`, `b2` | Band bits, each switching one band capacitor onto both nodes |
| `vdd`, `vss` | Supply |

## Sizes

| Group | Instances | Each |
|---|---|---|
| First stage source (pulls `outb` up) | 10 | 6 kohm and PMOS nfin 2 |
| First stage pull-down (`in`) | 32 | NMOS nfin 1 |
| Second stage source (pulls `out` up) | 20 | 12 kohm and PMOS nfin 1 |
| Second stage pull-down (`outb`) | 16 | NMOS nfin 2 |
| Dummy inverter on `outb` | 1 | NMOS nfin 16, PMOS nfin 4 |
| Fixed capacitor, each node | 1 | 3.57 fF |
| Band capacitors, each node | 3 | 1.87, 3.65 and 6.68 fF |
| Band switches, each node | 3 | NMOS nfin 4, 8 and 16 |

Every resistor is multiplied by `rfac` and every capacitor by `cfac`, and every local net carries `cwire` to vss. The wire load stays at one `cwire` a net, as in the first release.

The pull-downs follow the sources, so the ratio of pull-down fins to source current is that of the first release. VOL is 51 mV on both nodes at ff with `vctrl` at vdd (0.735 V), the largest current, against 74 mV (0.1 vdd); see the operating points in `build/dev/line-ff-lineB-vol`.

## Matching

The phases are built from rising edges of the taps, so the devices that time a rising `out` weigh most: the pull-down that receives the incoming ramp (32 one-fin instances) and the second source that ramps `out` up (20 one-fin units of 12 kohm, the same current as the first source's ten two-fin units of 6 kohm). Each fin takes a draw of its own, so doubling the element divides the spread of its delay from these devices by about the root of two. With the single element, eight two-fin pull-downs and five source units gave 0.94 ps rising spread at tt against 0.63 ps with sixteen one-fin pull-downs and ten one-fin units; the doubled element's spread has not been measured on its own.

The dummy inverter on `outb` equals the two phase generator inputs that an even tap drives (16 nmos and 4 pmos fins). The phase generators are not doubled, so the dummy keeps its size, and both nodes still carry equal load: `outb` drives 32 pull-down fins and the dummy, `out` drives the next element's 32 pull-down fins and the phase generator inputs.

## Band and fixed capacitors

Each of the two internal nodes (`outb` and `out`) carries the fixed capacitor and three band capacitors, each switched to vss by an NMOS driven by `b0`, `b1` or `b2`. Both nodes carry equal load, so the rising and falling delays stay equal in every band.

The wire loads, the dummy inverter and the tap loads do not double with the element. With every capacitor simply doubled (fixed 2.20 fF, bits 2.02, 3.94 and 7.22 fF) the line at ss ran 15% faster at the fast end (16.69 ps), while the bit 0 step kept its size in picoseconds. Bands 0 and 1 then overlapped by only 3.5% between the check levels at ss (`build/dev/line-ss-lineB1`). The fixed capacitor was therefore raised to 3.57 fF, which puts band 0 at ss 5% slower than in the first release (20.64 against 19.65 ps at the fast end), and the band capacitors were set 7% under twice their first release values. The bit 0 step is then about a fifth of band 0's delay at the fast check level.

The bits keep the first release's trim from binary (1 : 1.95 : 3.57 in capacitance). The wider switches of bits 1 and 2 add load of their own, so bits 1 and 2 give about 2.1 and 4.2 times the delay step of bit 0 at the fast end at ss, and the short bit 0 keeps bands 0 and 1 tiling between the check levels.

## Band table

The figures come from the short line of the line bench (dummy, four elements, dummy load, with the receiver, bias, V-to-I stage and the tap loads of two phase generators). The element delay is that of the four inner elements divided by four, at `vctrl` = vdd - 0.15 V (fast end) and 0.15 V (slow end). The tt, ss and ff columns come from `benches/dactap_bench.py line --dev CORNER --tag=-lineB2` (runs `build/dev/line-CORNER-lineB2`). The column with every wire load doubled (0.3 fF) comes from the same bench at ss with `cwire` set to 0.3 fF (`build/dev/line-ss-lineB-w2`), and `signoff sim signoff/dactap.toml line --corner ss --at cwire=3e-16` printed the same figures (`build/dev/line-ss-lineB-wire`).

| Band | tt | ss | ff | ss, 0.3 fF |
|---|---|---|---|---|
| 0 | 15.45 to 24.94 | 20.64 to 29.12 | 12.06 to 21.95 | 22.40 to 31.28 |
| 1 | 18.14 to 29.88 | 24.65 to 35.33 | 13.81 to 25.85 | 26.19 to 37.12 |
| 2 | 21.12 to 35.21 | 29.16 to 42.08 | 15.79 to 29.98 | 30.69 to 43.83 |
| 3 | 24.07 to 40.45 | 33.68 to 48.86 | 17.72 to 33.97 | 34.92 to 50.15 |
| 4 | 26.45 to 44.53 | 37.28 to 54.00 | 19.30 to 37.20 | 38.81 to 55.68 |
| 5 | 29.47 to 49.88 | 41.89 to 60.80 | 21.26 to 41.23 | 43.10 to 62.08 |
| 6 | 32.64 to 55.24 | 46.69 to 67.79 | 23.34 to 45.48 | 47.89 to 68.98 |
| 7 | 35.73 to 60.61 | 51.36 to 74.42 | 25.33 to 49.60 | 52.24 to 75.16 |

Element delay in ps, fast end to slow end. Every corner covers 26.0 to 39.1 ps.

The overlap of bands k and k+1 is the slowest delay of band k minus the fastest of band k+1, over the narrower band's span. The overlap between the check levels is the delay of band k at its slow check level over that of band k+1 at its fast check level, less one. The check levels are the open-circuit `vctrl` of the pump's slow and fast pulls: 0.176 and 0.398 V at tt, 0.166 and 0.376 V at ss, 0.186 and 0.420 V at ff.

| Bands | Ends, tt | Ends, ss | Ends, ff | Ends, ss 0.3 fF | Check levels, tt | Check levels, ss | Check levels, ff | Check levels, ss 0.3 fF |
|---|---|---|---|---|---|---|---|---|
| 0, 1 | 71.6 | 52.8 | 82.3 | 57.3 | 21.1 | 9.1 | 33.3 | 10.7 |
| 1, 2 | 74.6 | 57.8 | 83.6 | 58.8 | 24.0 | 11.6 | 36.8 | 11.7 |
| 2, 3 | 79.1 | 65.0 | 86.4 | 67.8 | 27.9 | 15.0 | 40.7 | 15.8 |
| 3, 4 | 85.5 | 76.3 | 90.3 | 74.5 | 33.5 | 20.5 | 46.1 | 19.1 |
| 4, 5 | 83.3 | 72.5 | 89.0 | 74.5 | 31.8 | 18.5 | 44.9 | 19.1 |
| 5, 6 | 84.5 | 74.6 | 89.6 | 74.8 | 33.2 | 19.8 | 46.1 | 19.5 |
| 6, 7 | 86.3 | 77.8 | 91.0 | 79.4 | 34.7 | 21.3 | 48.3 | 21.6 |

Overlap in percent. The least overlap of the ends is 52.8% at ss against the 10% of the specification. Between the check levels bands 0 and 1 overlap least, by 9.1% at ss and 10.7% at ss with 0.3 fF, against the design target of 6% (three sigma of the dies). With 0.3 fF at tt and ff the least overlap between the check levels is 22.6% and 35.0% (`build/dev/line-tt-lineB-w2` and `build/dev/line-ff-lineB-w2`), and the search finds a band at every frequency there.

Coverage holds by the same three sigma. At ss with 0.3 fF, band 0 at its fast check level is 23.49 ps, 9.8% faster than T/16 at 2.4 GHz (26.04 ps), against at most 24.5 ps. At ff, band 7 at its slow check level is 44.77 ps, 14.6% slower than T/16 at 1.6 GHz (39.06 ps), against at least 41.4 ps. The search of the line bench finds these bands:

| Frequency | tt | ss | ff | ss, 0.3 fF |
|---|---|---|---|---|
| 1.6 GHz | 7 | 3 | 7 | 3 |
| 2.0 GHz | 4 | 2 | 7 | 1 |
| 2.4 GHz | 3 | 1 | 6 | 0 |
| Margin of T/16 from the nearer end at 2.4 GHz (ps) | 1.97 | 1.40 | 2.70 | 3.65 |

## Under mismatch and noise

The mismatch bench at ss (`benches/dactap_bench.py mismatch --dev ss --tag=-lineB1`, run `build/dev/mismatch-ss-lineB1`, ten seeds of 20 mV draws on every device instance) meets its rows with the doubled element:

| Figure | Limit | ss |
|---|---|---|
| Spacing error, worst over phases and seeds (ps) | at most 4 | 2.95 |
| Duty error, worst over phases and seeds (%) | at most 2 | 1.07 |
| Dies with no band / outside their guard | 0 / 0 | 0 / 0 |
| Element current spread over 24 dies, one sigma (%) | at most 2, design target | 6.8 |

The nominal line locks in band 1 at 0.370 V, the band that the committed parameter set gives (band 1 at 0.327 V). The lock sits near the fast check level of band 1 (0.376 V), so five dies lock in band 0 (0.21 to 0.29 V) and five in band 1 (0.31 to 0.37 V), each inside its guard. The current spread comes from the V-to-I stage and is unchanged. The bench does not print the line's own share of the spacing error.

The jitter bench (`benches/dactap_bench.py jitter --dev CORNER --tag=-lineB1`, runs `build/dev/jitter-CORNER-lineB1`) gives the line's thermal term below its budget of 310 fs at every corner. It works at the lock point of the committed parameter set, which was fitted on the first release's line, so the element there is not exactly at T/16 (26.04 ps). At ff that set locks in band 5, where the line bench's search now takes band 6.

| Figure | Budget or limit | tt | ss | ff |
|---|---|---|---|---|
| Line, thermal (fs) | 310 | 223 | 305 | 182 |
| Random jitter, all sources (fs) | 500 | 454 | 543 | 505 |
| Lock point, band and `vctrl` (V) | | 3, 0.388 | 1, 0.327 | 5, 0.332 |
| Element delay there (ps) | | 26.15 | 27.15 | 25.19 |

The first release's line gave 435 fs at ss. With the first release's V-to-I stage the total still misses its row at ss and ff, led by the `vpb` term (321 and 422 fs).

With the doubled element the mismatch bench took 26.4 CPU minutes at ss, the jitter bench 7.8 to 8.4 a corner and the line bench about 5.9 a corner.

## Not run

The band table was not run at the crossings of corners (slow and cold, fast and hot at low supply, passives against transistors). The whole line (loop bench) was not run with the doubled element, and the model's fits and committed parameter sets were not made again, so the mismatch and jitter benches still centre their lock search on the first release's parameter set. The mismatch bench ran at ss only, and not with every wire load doubled. The element's own rising and falling spread over seeds (`make elements`) was not measured again.
