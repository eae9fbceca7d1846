# V-to-I stage (dactap_vtoi)

`dactap_vtoi` turns the control voltage `vctrl` into the gate voltage `vpb` of every MCBL current source in the line. A replica of five MCBL sources (25 units of 6 kohm and pmos_lvt l=20n nfin=2) carries five times the element current. Its drain (node `rep`) drives an NMOS source follower whose output is `vpb`, so the replica is diode-connected through a level shift of about 0.2 V. This is needed because `vpb` falls to about 20 mV at the fast end at ss, which leaves no headroom for a current sink on `vpb` itself. The sinks sit on `rep` instead, and the element current is a fifth of the net current drawn from `rep`.

## Design

No share of the current follows vdd. Every sink on `rep` is set either by `vctrl`, which the control capacitor holds against vss, or by a reference made inside the stage. The bias block is not used, so the stage starts within 1.3 ns of the supply at ss, well ahead of `dactap_bias`.

The reference is the Vgs of a wide diode (nmos_lvt l=40n nfin=16) forced across a string of resistors of the same kind as the rest (6.5 kohm), so its current of about 40 uA at tt follows 1/R. An NMOS-input amplifier with a PMOS mirror load holds the top of the string (`vrt`) at the diode voltage (`vref`) by driving the gate `pg` of a set of PMOS copies. The diode's own current is one of these copies, so `vref` does not follow any supply-dependent bias. The amplifier's load is a PMOS mirror, so its output sits a PMOS Vsg below vdd and follows a supply step with no change at its inputs, and `pg` is decoupled to vdd for fast steps. The drains of the reference branch (`Npd`, `Npm`) are lifted by series resistors to the level of the copies' drains, so a supply step changes every copy alike and the loop cancels it. A start-up detector pulls `pg` down while `vrt` is below about 0.15 V.

The diode runs in weak inversion, where its Vgs falls with temperature. With the resistor spread, every share therefore drops about 20% from tt to ss and rises about 20% from tt to ff, as the divider share of the first cut did.

Three shares set the replica current:

- A fixed share. A copy of the reference feeds a degenerated NMOS diode (l=40n nfin=48), mirrored five times into `rep`.
- A slow-end share. A copy of the reference is the tail of a degenerated PMOS pair that compares `vctrl` with a tap of the string (`vtap`, about 0.2 V). The side on `vtap` takes the tail as `vctrl` rises, and its current is mirrored five times into `rep`. It carries the slope from 0 V to about 0.35 V, where nmos_lvt is still off, and its current is bounded by the tail.
- A fast-end share. A degenerated NMOS driven by `vctrl` sinks from `rep` and carries the slope above about 0.3 V.

The follower's current is `vpb` over 1.5 kohm. When vdd steps, `vpb` follows and the follower's current, and so its Vgs, change by a share that grows as `vpb` falls. `rep` then rises by more than vdd and the replica's drain moves toward triode, which would raise the element current. A half-size copy of the follower, loaded by an NMOS that is in triode at low `vpb` and saturates above about 0.1 V, returns a current to `rep` through a PMOS mirror that cancels this.

A 100 fF capacitor from `rep` to vdd sets the dominant pole of the replica loop. No capacitor is placed on `vpb`, because it would call for a larger one on `rep` and slow the `vctrl`-to-`vpb` response.

Each share copies the reference through one of three gate lines: `pg` for every PMOS copy, `nf` for the fixed share's sinks and `vtap` for the steering pair's reference side. Their noise reaches all 400 units of the line at once through `vpb`, so each line carries 0.5 pF (times `cfac`), `pg` to vdd and the other two to vss. In the jitter bench at ss this took the `vpb` term from 326 to 218 fs (design runs `build/dev/jitter-ss-split` and `jitter-ss-half`, transistors, the doubled line). A capacitor on `vpb` itself did little, 7% with 500 fF, because the follower holds `vpb` at a low impedance. The `vctrl` path does not pass these nodes; the pole from `vctrl` to the element current measured with the filter is in the Results table. The reference amplifier slews the filter a few microamperes at a time, so the stage starts more slowly than before (Start, below). The logic's park of 16 logic cycles, 26.7 ns at 2.4 GHz, ended before that start at ss, so it now lasts 32 logic cycles: 53.3 ns at 2.4 GHz and 80 ns at 1.6 GHz.

## Ports

| Port | Direction | Description |
|---|---|---|
| vctrl | input | Control voltage, 0.15 V (slow) to vdd - 0.15 V (fast). Gate load only: pmos_lvt l=20n nfin=64 and nmos_lvt l=20n nfin=28 |
| vbn | input | Not connected inside the stage. The port stays so that the core's netlist is unchanged |
| vpb | output | Gate voltage of every MCBL source, 180 units in the line and 400 in the doubled line |
| vdd, vss | supply | |

The circuit contains 57 transistors (25 of them in the replica), 46 resistors, two capacitors and a wire load on every local net and on `vpb`.

## Results

The figures below come from the transistor schematic. The first table is from the block testbench `benches/blocks/vtoi_tb.sp`, run with `make block-vtoi CORNER=tt` (and ss, ff). The testbench stands in for `dactap_bias` with 10 uA into a diode-connected nmos_lvt l=40n nfin=2. It loads `vpb` with three MCBL elements in band 1 (b0 = vdd), clocked at 2.4 GHz through 150 ohm with 17 ps edges, and with one lumped PMOS of nfin=696 for the other 348 units of the doubled line (20 elements of 20 units). The element current is read on a separate 5-unit source with its drain held at 0.25 V. The element delay is that of the second element of the chain, the mean of its rising and falling delays. Power is the largest over the five points. The runs are in `build/dev/vtoi-CORNER`, on the stage as committed, with 0.5 pF on each of the reference's gate lines and the doubled element in the chain. Before the filter, a design run of the same bench (`build/dev/vtoi-tb2-CORNER`, that of the commit that added the AC runs) gave the same element currents, a pole of 2085, 1314 and 3180 MHz, a supply ratio of 0.174, 0.242 and 0.176 and a `vpb` ripple of 6.1, 5.2 and 6.6 mV at tt, ss and ff. With the filter the ratio is 0.30, 0.29 and 0.26, inside the 0.35 aimed at, since the filter holds the gate lines to their rails at 100 MHz. Which tree the earlier run's chain elements came from is not recorded, so the change of ripple and pole between the two runs is not assigned to the filter.

| Figure | tt | ss | ff |
|---|---|---|---|
| i_elem_ua_0p15 | 69.5 | 61.4 | 76.0 |
| i_elem_ua_0p25 | 94.7 | 77.0 | 110.6 |
| i_elem_ua_0p35 | 117.8 | 90.6 | 146.3 |
| i_elem_ua_0p45 | 130.0 | 98.4 | 162.7 |
| i_elem_ua_0p55 | 138.1 | 101.3 | 176.0 |
| delay_ps_0p15 | 29.47 | 34.80 | 25.46 |
| delay_ps_0p25 | 23.16 | 29.29 | 18.97 |
| delay_ps_0p35 | 19.74 | 26.02 | 15.43 |
| delay_ps_0p45 | 18.45 | 24.55 | 14.34 |
| delay_ps_0p55 | 17.71 | 24.06 | 13.63 |
| delay_slope_ps_per_v | 29.4 | 26.9 | 29.6 |
| power_uw | 641 | 461 | 871 |
| vpb_ripple_mv | 11.9 | 10.0 | 13.1 |
| vctrl_pole_mhz | 2375 | 1470 | 3739 |
| vctrl_peaking_db | 0 | 0 | 0 |
| vpb_supply_ratio_100meg | 0.302 | 0.287 | 0.264 |
| delay_supply_ps | 0.004 | -0.031 | -0.027 |
| vpb_settle_ps | 224 | 355 | 140 |

`vctrl_pole_mhz` is the -3 dB frequency of the probe current against `v(vctrl)` in an AC run at 0.35 V, and `vctrl_peaking_db` is the largest rise of that response above its low-frequency value. `vpb_supply_ratio_100meg` is abs(v(vdd) - v(vpb)) / abs(v(vdd)) at 100 MHz with an AC source of 1 on both supplies of the testbench, so a small value means that the sources' gate-source voltage stays put. The design targets are a pole of at least 500 MHz with at most 2 dB of peaking and a ratio of at most 0.35.

With the lumped load of the first line (nfin=348) the same testbench gives the same element currents and a `delay_supply_ps` of 0.012 ps at tt (`build/dev/vtoi-tbold-tt`), so doubling the load leaves the stage's supply rejection where it was.

The corners are those of the project: ss is 0.665 V, 125 C with rfac = cfac = 1.15, and ff is 0.735 V, -40 C with rfac = cfac = 0.85. `delay_supply_ps` is the change of the element delay at 0.35 V when both supplies of the testbench are raised by 20 mV. The settling time is measured on `vpb` for a 50 mV step of `vctrl` from 0.35 V, to 5% of the step, with the clock held low because the kickback of the clocked chain (`vpb_ripple_mv`, peak to peak) is larger than the 5% band. The response shows no overshoot at any corner.

Two scratch decks in `build/dev/vtoi-ss-tune` (the stage with the real bias and the same current probe) give the following. A DC sweep of `vctrl` from 0 V to vdd in 5 mV steps is monotonic at all three corners, and the line stays alive at both rails (62.6 to 103.9 uA at ss, 78.2 to 144.5 uA at tt, 95.1 to 192.5 uA at ff). From a supply ramp of 200 ps, `vpb` is within 5 mV of its final value after 1.3 ns at ss, 0.75 ns at tt and 0.5 ns at ff (`vctrl` at 0.33 V, 60 fF on `vpb`).

The supply step was run on the short line of `benches/line.py` (dummy, four elements, dummy load, with receiver, bias, V-to-I and tap loads), with the band and `vctrl` held and vdd raised by 20 mV in 20 ps after 10 ns of settling. The delay change is the mean over the last 2.5 ns of a 7.5 ns hold against the 2.5 ns before the step. Runs are in `build/dev/line-CORNER-stepTAG`.

| Case | Element delay change for +20 mV | `vpb` moves |
|---|---|---|
| ss, band 2, 0.33 V, first cut (V-to-I and MCBL capacitors) | -0.986 ps | 5.3 mV |
| ss, band 2, 0.33 V, `vpb` held 0.597 V below vdd | +0.108 ps | 20.0 mV |
| ss, band 2, 0.33 V | -0.016 ps | 18.4 mV |
| ss, band 0, 0.36 V (lock point at 2.4 GHz) | +0.004 ps | 18.2 mV |
| ss, band 2, 0.42 V | -0.149 ps | 16.5 mV |
| tt, band 2, 0.37 V (lock point at 2.4 GHz) | +0.063 ps | 19.4 mV |
| ff, band 5, 0.37 V (lock point at 2.4 GHz) | +0.063 ps | 18.8 mV |

The lock points are those that the search rules give on the short-line band table of `doc/blocks/mcbl.md`, not model runs.

Right after a fast step the delay dips by 0.29 ps at ss (band 2, 0.33 V) in the first cycle and comes within 0.05 ps of its final value in about 1.5 ns. A slower step, a 20 mV ramp over 2.5 ns as in half a period of 100 MHz ripple, moves the delay by at most 0.11 ps during the ramp and -0.018 ps after it, where the first cut followed the ramp to -0.97 ps.

## Limits you should know

At ss the MCBL source saturates near 104 uA with `vpb` close to 0 V. Above about 0.42 V of `vctrl` at ss the replica loop runs out of drive, `vpb` sits at 20 to 30 mV, and the element current is then set by the sources and the supply. The supply sensitivity there rises to -0.15 ps an element for 20 mV at 0.42 V (step run) and about -0.5 ps at 0.515 V (from the DC change of vdd - `vpb`, calibrated by the step runs). Lock points at ss should therefore stay below about 0.42 V. By the search rules applied to the short-line table, the 2.4 and 2.0 GHz lock points at ss lie at 0.36 and 0.32 V. At 1.6 GHz the centring step keeps band 3 at about 0.46 V when the fast check level is 50 mV or less inside the range, and band 2 at about 0.26 V when it is 70 mV inside, so the drift guard should be set toward 70 mV.

The fine range is wider than the first cut's, so the line's delay per volt is about twice as large (21 to 51 ps/V an element at ss over the bands, against 14 to 40 for the first cut). The pump codes of `tools/pump_table.py` were chosen for the old slope and must be chosen again from new model fits.

The ripple on `vpb` was measured with three switching elements. The full line has 18, so you should expect a larger ripple in the line and loop runs.

## Design failures and fixes

| Failure | Cause and fix |
|---|---|
| A replica diode-connected at `vpb` could not be fed | `vpb` reaches about 30 mV at the fast end, so a transconductor sinking from `vpb` sits in deep triode. The replica drain was moved to `rep` and `vpb` is driven through a source follower. |
| No slope from 0.15 V to 0.3 V | nmos_lvt is below threshold there (about 0.3 V at tt). A PMOS stage driven by `vctrl` carries the slow end, now a pair whose tail is a reference copy. |
| The line delay followed the supply (-0.99 ps an element for a 20 mV step at ss, band 2, 0.33 V) | The fixed share came from a divider of vdd into a PMOS, and the slow-end PMOS saw vdd - `vctrl`. Both now come from a reference inside the stage and from a pair bounded by its tail. |
| A fixed share mirrored from `vbn` would still follow the supply | The beta multiplier's current moves 4.4% for 20 mV at ss, because its degenerated device sits near triode. A wider PMOS mirror did not help. The stage makes its own reference, whose diode current is a copy from its own loop. |
| `vrt` moved by 12 mV for a 20 mV step with a PMOS-input amplifier | That amplifier's output had to follow vdd through its finite gain. An NMOS-input amplifier with a PMOS mirror load puts its output a Vsg below vdd by itself. |
| The reference took 12 to 16 ns to start at ss | Its start-up pull and amplifier tail came from `vbn`, which waits for the bias, and a 300 kohm start resistor into the diode was too weak. A detector on `vrt` now pulls `pg` down, and the amplifier tail is a resistor. |
| The line sweep's first point at ss moved after it was taken | A 10 uA floor from `vbn` arrived with the bias, about 12 ns after the supply, after the sweep's first hold. The floor was removed, since the reference starts on its own. |
| The copies on `pg` moved by up to 1.7% for 20 mV | Their drains sat up to 0.3 V above those of the reference branch, and the tail copy was near triode at ss. Series resistors lift the reference drains, and the pair was widened to bring its tail node down. |
| The supply step read -0.24 ps while the replica current moved by under 1% | The follower's Vgs changes with `vpb`, so the replica's drain moved and the element current rose more than the replica's. The follower copy now returns a current to `rep`, and supply sensitivity is judged on vdd - `vpb`, calibrated by a step with `vpb` held a fixed voltage below vdd. |
| Returning the main follower's current over-corrected the slow end | The follower's drain then moved with the mirror diode. A separate half-size follower with a saturating load carries the correction. |
| `vpb` settled in 735 ps at ss | The wider sinks added capacitance to `rep`. The pole capacitor was cut from 200 fF to 100 fF, with no overshoot at ff. |

## Start

`benches/blocks/vtoi_start_tb.sp` (`make block-vtoi_start CORNER=...`) ramps both supplies from 0 V in 200 ps with `uic`, with the real bias block, `vctrl` at 0.35 V and the doubled line's lumped load, and reads when the probe current last enters 2% of its value at 280 to 300 ns.

| Figure | tt | ss | ff |
|---|---|---|---|
| Start to 2% (ns), with the filter | 34.3 | 45.7 | 18.0 |
| Start to 2% (ns), without it | 0.90 | 3.6 | 0.69 |

The runs are `build/dev/vtoi_start-CORNER` (transistors); those without the filter are design runs of the same deck on the stage before the filter (`build/dev/vtoi-start-CORNER` of that run). With 1 pF on each gate line the start at ss was 87 ns (`build/dev/vtoi-start-ss2`).

## What was not run

No mismatch run, `.noise` analysis, loop run, crossing corners (slow and cold, fast and hot at low supply, passives against transistors) or run with the full line was done for this block. The supply step was run on the short line, not as a 100 MHz ripple in the loop. The amplifier and the transconductors use l=20n to l=40n, and their flicker noise has not been estimated. The jitter budget of the model bench was not run again with the new element current profile. The design targets of the review for this stage (element current spread at most 2%, `vpb` noise term at most 150 fs) are not met by this stage: the spread is 6.8 to 10.4% in the mismatch bench, and the `vpb` term 193 to 228 fs in the jitter bench with the filter (CI run on a clean clone of 12c1e8e, an estimate). Two designs with one amplifier forcing a shifted copy of `vctrl` across a resistor were tried and not kept; the design failures record them.

The operating points of the testbench pass singular-matrix warnings inside gmin stepping at the gate-only next-element load (`Nnx1`, `Nnx2`, whose drain, source and bulk all sit on vss) and at `vbn`, at every corner, and then complete.
