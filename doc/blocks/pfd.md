# Phase detector (dactap_pfd)

The phase detector compares the reference clock `ref` with the 16th tap `fb` and drives the charge pump with `up`, `dn` and their complements. It contains two dynamic edge-triggered flip-flops with D tied high, one clocked by `ref` and one by `fb`. When both are set, a NAND of `up` and `dn` raises the common reset `rst`, which clears both. The reset loop closes through the outputs themselves, so each output reaches full swing before it is cleared and there is no dead zone. At zero phase error you get an `up` and a `dn` pulse of about 20 ps at tt in every cycle.

Each flip-flop has a precharged node (`ux`, `dx`) and an evaluation node (`uy`, `dy`). A weak keeper holds the evaluation node at the rail while the input rests low. The complementary outputs have matched timing because both pass two stages. `upb` is driven through two inverters, and `up` through a transmission gate and one inverter. The transmission gate has one nmos fin and two pmos fins for every three, which aligns both crossings.

Every l=20n device is three times its first size, as single-fin instances (271 transistors, 21 wire loads), so that a die's threshold draws (20 mV a fin) average over the fins. With the devices of two and three fins of the first cut as whole instances, ten dies at ss moved the static phase error by up to 4.8 ps at one point of the balance bench, with the pump balanced; split at the same size by up to 2.5 ps, and at three times the size by up to 1.3 ps. The two input stacks carry the largest share of what is left (design runs; datasheet, Pump balance).

## Ports

| Port | Direction | Function | Load presented |
|---|---|---|---|
| ref | input | Reference clock, rising edges set `up` | 12 gate fins (6 pmos, 6 nmos) |
| fb | input | Feedback clock (16th tap), rising edges set `dn` | 12 gate fins (6 pmos, 6 nmos) |
| clr | input | Holds both flip-flops cleared while high | 12 gate fins (6 pmos, 6 nmos) |
| up | output | High from a `ref` edge until reset | drives 8 external fins |
| upb | output | Complement of `up`, matched timing | drives 4 external fins |
| dn | output | High from an `fb` edge until reset | drives 8 external fins |
| dnb | output | Complement of `dn`, matched timing | drives 4 external fins |
| vdd, vss | supply | | |

The `ref` and `fb` inputs present the same load. Every logic level is full swing and active high.

## Operation

The reference leading the feedback gives an `up` pulse wider than the `dn` pulse by the phase error, and `up` raises `vctrl`. When the two edges are aligned, both pulses have the reset width. An edge that arrives while `rst` is high is lost, which limits the range to about one period less the reset width.

While `clr` is high, `rst` is held high, both precharged nodes are pulled low and both outputs stay low whatever `ref` and `fb` do. You must release `clr` while `ref` and `fb` are low. After the release, the first rising edge on either input sets its output.

Note that the state is dynamic while an input is held high. With `ref` held high after `up` is set, `up` held for 100 ns at ss and 125 C. With both inputs held high after a reset, leakage raised `up` to 0.62 V after 42 ns at ss and 125 C. Both inputs must therefore rest low when their clocks are stopped. In that state `ux` and `dx` are driven and `uy` and `dy` are kept, and `up` stayed below 1 mV for 100 ns at ss and 125 C.

## Testbench

The testbench `benches/blocks/pfd_tb.sp` runs six copies of the detector at 2.4 GHz. Five of them see `fb` offset from `ref` by -20, -5, 0, +5 and +20 ps (positive means `fb` late). Clocks come from pulse sources with 25 ps ramps (20 ps from 10 to 90%) through 150 ohm. Each output is loaded with transistor gates of two nmos and two pmos fins for every four fins of load: `up` and `dn` with 8 fins, and `upb` and `dnb` with 4. Widths and skews are averaged over cycles 3 to 10, with crossings at vdd/2.

In the sixth copy, `fb` edges arrive alone first and leave `dn` set. Then `clr` is held for 1.5 ns while both clocks run and released while both are low, 90 ps before a `ref` edge that leads `fb` by 30 ps. `clr_hold_ok` is 1 when `dn` was set before `clr` and both outputs stay below 0.1 vdd during the hold. `first_edge_ok` is 1 when the first `ref` and `fb` edges after the release set `up` and `dn` within 40 ps and their width difference is within 5 ps of the 30 ps offset.

Run it with:

```
python3 tools/simrun.py benches/blocks/pfd_tb.sp --dir build/dev/pfd --corner tt --cells dactap_pfd
```

The run takes about 30 s of CPU time. The deck exits with an error when the transient stops early or when any cycle lacks a crossing.

## Results

The figures come from the transistor schematic on this testbench, at 2.4 GHz, with every device at three times its first size (`make block-pfd CORNER=tt`, ss and ff; runs `build/dev/pfd-CORNER`). The first cut's figures are in brackets.

| Figure | tt | ss | ff |
|---|---|---|---|
| updn_ps_m20 (ps) | -20.44 (-20.59) | -20.51 (-20.72) | -20.41 (-20.55) |
| updn_ps_m5 (ps) | -5.30 (-5.28) | -5.31 (-5.30) | -5.31 (-5.30) |
| updn_ps_z (ps) | 0.03 (0.02) | 0.08 (0.06) | 0.01 (0.00) |
| updn_ps_p5 (ps) | 5.16 (5.20) | 5.27 (5.33) | 5.19 (5.19) |
| updn_ps_p20 (ps) | 20.44 (20.54) | 20.64 (20.68) | 20.38 (20.50) |
| pulse_ps (ps) | 19.6 (24.5) | 26.1 (33.0) | 15.4 (18.9) |
| skew_up_ps (ps) | 0.54 (0.73) | 1.06 (1.33) | 0.27 (0.48) |
| skew_dn_ps (ps) | 0.49 (0.75) | 0.98 (1.27) | 0.20 (0.50) |
| power_uw (uW) | 24.3 (11.8) | 21.0 (10.0) | 30.6 (15.0) |
| clr_hold_ok | 1 | 1 | 1 |
| first_edge_ok | 1 | 1 | 1 |
| first_updn_ps (ps) | 30.5 (30.6) | 30.7 (31.0) | 30.4 (30.5) |

The gain from offset to width difference lies between 1.02 and 1.06 at every corner, and the ±5 ps points show no dead zone. The skew is the largest difference between the crossings of an output and its complement over every offset and cycle. Power is the mean supply power at zero offset.

The bracketed figures were made at the first size before the weak pull-down keepers on `uy` and `dy` were added (see Design notes). The block bench at tt after that change gives 26.8 ps of pulse width, a width difference of -20.38, -5.20, 0.02, 5.14 and 20.34 ps at the five offsets, skews of 1.23 and 1.24 ps, 12.9 uW, and `clr_hold_ok` and `first_edge_ok` of 1. The ss and ff columns were not run again.

The block contains 271 single-fin transistors, the four keepers at l=40n and the rest at l=20n, and 21 wire-load capacitors.

## Design notes

- The first cut had a transmission gate of two nmos and two pmos fins. `upb` then lagged `up` by 2.1 ps at tt and 3.0 ps at ss, so the gate was resized to one nmos and two pmos fins.
- With two fins throughout the reset path, the pulse was 29.8 ps at tt and 39.8 ps at ss. Three fins on the `rn` stack, the `rst` pull-up and the `ux`, `dx`, `uy` and `dy` drivers brought it to 24.5 ps at tt.
- The whole loop had no DC operating point, because each flip-flop held its set state on `uy` or `dy` with only a pull-up keeper, which left that node floating with the clocks stopped. A weak pull-down keeper (l=40n, one fin) on each makes both states static.
- At ff and -40 C, ngspice found the operating point only by gmin stepping and then failed the first time step. The testbench therefore ramps the supplies from zero in 30 ps with `clr` high.
- In the leakage runs at ss, the transient stopped with "timestep too small" at the floating stack node `ua` when the maximum step was 10 ps or 100 ps, and it ran at 1 ps. Keep the maximum step at 1 ps or less.

## Not run

The following were not run: mismatch, the crossed corners (slow and cold, fast and hot at low supply), 1.6 GHz, supply ripple, and the real MCBL drivers or charge pump in place of the pulse sources and gate loads. The leakage cases above were run once each at ss and 125 C, outside the testbench.
