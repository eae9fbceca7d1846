# V-to-I stage (dactap_vtoi)

`dactap_vtoi` turns the control voltage `vctrl` into the gate voltage `vpb` of every MCBL current source in the line. A replica of five MCBL sources (25 units of 6 kohm and pmos_lvt l=20n nfin=2) carries five times the element current. Its drain (node `rep`) drives an NMOS source follower whose output is `vpb`, so the replica is diode-connected through a level shift of about 0.25 V. This is needed because `vpb` falls to about 30 mV at the fast end at tt, which leaves no headroom for a current sink on `vpb` itself. The sinks sit on `rep` instead.

Three shares set the replica current:

- A fixed share. A degenerated PMOS, with its gate on a resistor divider of vdd, feeds an NMOS diode (l=40n) that is mirrored six times into `rep`. It follows 1/R.
- A share that rises with `vctrl` at both ends of the range. A degenerated PMOS driven by `vctrl` injects current into `rep` and so subtracts from the replica. It carries the slope from 0.15 V to about 0.35 V. A degenerated NMOS driven by `vctrl` sinks from `rep` and carries the slope above 0.3 V. Both follow 1/R.
- A floor of 20 uA from two 10 uA units mirrored from `vbn`.

A 200 fF capacitor from `rep` to vdd sets the dominant pole of the replica loop. No capacitor is placed on `vpb`, because it would call for a larger one on `rep` and push the `vctrl`-to-`vpb` pole toward 500 MHz.

## Ports

| Port | Direction | Description |
|---|---|---|
| vctrl | input | Control voltage, 0.15 V (slow) to vdd - 0.15 V (fast). Gate load only: pmos_lvt nfin=40 and nmos_lvt nfin=20, both l=20n |
| vbn | input | Bias from `dactap_bias`. Gate load of two nmos_lvt l=40n nfin=2 |
| vpb | output | Gate voltage of every MCBL source, 180 units in the line |
| vdd, vss | supply | |

The circuit contains 38 transistors (25 of them in the replica), 31 resistors, the `rep` capacitor and a wire load on every local net and on `vpb`.

## Results

The figures below come from the transistor schematic on the block testbench `benches/blocks/vtoi_tb.sp`. The testbench stands in for `dactap_bias` with 10 uA into a diode-connected nmos_lvt l=40n nfin=2. It loads `vpb` with three MCBL elements in band 1 (b0 = vdd), clocked at 2.4 GHz through 150 ohm with 17 ps edges, and with one lumped PMOS of nfin=348 for the other 174 units. The element current is read on a separate 5-unit source with its drain held at 0.25 V. The element delay is that of the second element of the chain, the mean of its rising and falling delays. Power is the largest over the five points.

| Figure | tt | ss | ff |
|---|---|---|---|
| i_elem_ua_0p15 | 96.4 | 77.2 | 120.7 |
| i_elem_ua_0p25 | 106.7 | 84.4 | 133.8 |
| i_elem_ua_0p35 | 121.4 | 93.4 | 154.8 |
| i_elem_ua_0p45 | 134.5 | 100.3 | 174.9 |
| i_elem_ua_0p55 | 141.4 | 103.1 | 187.7 |
| delay_ps_0p15 | 25.97 | 33.65 | 19.80 |
| delay_ps_0p25 | 24.03 | 31.46 | 18.30 |
| delay_ps_0p35 | 21.84 | 29.16 | 16.44 |
| delay_ps_0p45 | 20.30 | 27.69 | 15.10 |
| delay_ps_0p55 | 19.60 | 27.15 | 14.40 |
| delay_slope_ps_per_v | 15.9 | 16.3 | 13.5 |
| power_uw | 599 | 444 | 817 |
| vpb_ripple_mv | 7.9 | 7.0 | 8.5 |
| vpb_settle_ps | 342 | 488 | 221 |

The corners are those of the project: ss is 0.665 V, 125 C with rfac = cfac = 1.15, and ff is 0.735 V, -40 C with rfac = cfac = 0.85. The element current is monotonic at every corner, and a DC sweep of `vctrl` from 0 V to 0.7 V stays monotonic with the line alive at both rails. At tt `vpb` runs from 0.15 V at the slow end to 0.03 V at the fast end.

The settling time is measured on `vpb` for a 50 mV step of `vctrl` from 0.35 V, to 5% of the step. The clock is held low during this run, because the kickback of the clocked chain (`vpb_ripple_mv`, peak to peak) is larger than the 5% band. The response shows no overshoot.

## Limits you should know

At ss the MCBL source saturates near 104 uA even with `vpb` at 0 V, so the element current rises by only 3 uA from 0.45 V to 0.55 V there. This limit is set by the 6 kohm degeneration of the source and not by this stage, and the line gain near the fast end is small at ss.

The ripple on `vpb` was measured with three switching elements. The full line has 18, so you should expect a larger ripple in the line and loop runs.

## Design failures and fixes

| Failure | Cause and fix |
|---|---|
| A replica diode-connected at `vpb` could not be fed | `vpb` reaches about 30 mV at the fast end, so a transconductor sinking from `vpb` sits in deep triode. The replica drain was moved to `rep` and `vpb` is driven through a source follower. |
| No slope from 0.15 V to 0.3 V | nmos_lvt is below threshold there (about 0.3 V at tt). A degenerated PMOS driven by `vctrl` was added to carry the slow end. |
| The fixed share fell by about 80 uA at the fast end | A degenerated NMOS sinking straight from `rep` went into triode as `rep` fell to 0.24 V. The fixed share is now made in a separate branch and mirrored into `rep` by l=40n devices. |

## What was not run

No mismatch run, `.noise` analysis, supply-ripple run, crossing corners (slow and cold, fast and hot at low supply) or run with the full line was done for this block. The transconductors use l=20n, and their flicker noise has not been estimated.
