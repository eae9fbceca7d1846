# Charge pump (dactap_cp)

`dactap_cp` drives the control capacitor on `vctrl`. A PMOS source and an NMOS sink run all the time. Each is steered either to `vctrl` or to a dummy node, and a unity-gain buffer holds the dummy node at `vctrl`. The sources therefore stay at the same drain voltage whichever way they point, and no charge is shared when they switch.

The sinks mirror `vbn` in units of nmos_lvt l=40n nfin=2 (10 uA each), and the code bits switch the gates of two extra groups, so the pump gives 40 uA times (code + 1), with code = 2 i1 + i0. The sources are set by a quarter-scale replica of one steered branch. An amplifier drives the source gate (`vbp`) until the replica's middle node sits at `vctrl`, so the up current equals the down current at whatever `vctrl` and code you use. One of the amplifier's two PMOS pairs sees its inputs directly and the other sees them shifted down by a source follower, which keeps the loop working across the whole control range at 0.7 V.

The steering switches are driven by gates that combine `up`, `upb`, `dn` and `dnb` with enables derived from `en` and the pulse cap. With `en` low, both currents go to the dummy node and `vctrl` holds. The switch drivers are skewed so that each switch pair makes before it breaks. Each dummy-side switch has a complementary device across it (an NMOS beside the source's PMOS switch and a PMOS beside the sink's NMOS switch, 32 fins each, gated by the other switch's gate), so that the source's and sink's drain nodes follow the dummy at either end of the range. Without them the source's drain node sat 129 mV above `vctrl` at 0.15 V and the sink's 124 mV below it at 0.55 V (tt), and every pulse began by dumping that step into `vctrl`: driven by the detector, the pump at code 0 balanced anywhere from -18 to +25 ps of skew over the range, against -2.8 to +7.1 ps with them (charge deck of the model bench, `build/dev/cpx-tt-*` and `build/signoff/params-tt`).

Each path also has a pulse cap. A missing input edge leaves `up` or `dn` high for a whole period, and one such pulse would move the line by G times the period, more than a phase spacing. The cap stops any `up` or `dn` pulse that outlasts about 65 ps at tt. A buffered copy of `up` runs through a chain of five inverters, and once it has come through while `up` is still high, the source's dummy-side gate steers the source back to the dummy node and, one inverter later, the vctrl-side gate opens its switch. The pair therefore still makes before it breaks. The source then stays on the dummy node exactly as at idle until `up` falls. The down path mirrors the up path device for device. The cut needs a buffered copy of `upb` (or `dn`) to show that the pulse is still on, so a pulse that ends before the cap is never touched, and the detector's normal pulses give the same charge as without the cap (see Results). A missing edge then moves tap 16 by at most G times the cap.

Every chain stage is an l=20n inverter loaded by an l=160n inverter, so most of the delay is gate charge. The cap grows by a factor of 1.29 from tt to ss and falls to 0.80 to 0.83 of its tt value at ff, close to the detector's reset pulse (27 ps at tt, about 35 at ss and 22 at ff). The cap must stay above the reset pulse plus a 20 ps tracking error at every corner (about 47, 55 and 42 ps at tt, ss and ff) and below 90 ps, which keeps one missing edge under T/16 at 2.4 GHz for G up to 0.27. It sits above 60 ps at tt because a 60 ps pulse must still pass unchanged: at 61.5 ps (tt) a 60 ps pulse lost 2.3% of its charge. The last chain stage is loaded by an l=80n inverter instead, which trims the cap to 65 ps at tt.

Because a held `up` or `dn` is cut, a DC operating point with `up` or `dn` high shows only the idle current. To measure the static currents you must hold the chain ends at their idle levels, `upd` low and `dnbd` high (`xcp.upd` and `xcp.dnbd` for an instance `xcp`), as the testbench does through 1 ohm.

`park`, `fast` and `slow` each connect a resistor divider to `vctrl` through a PMOS switch at `vdd` and an NMOS switch at `vss`. The ratios are 0.5, 0.57 and 0.25 of the supply. With all three low, the dividers draw no current. You must hold `en` low while any of them is high, and you must never assert two of them at once.

## Ports

| Port | Direction | Description |
|---|---|---|
| up | in | Up pulse from the PFD, active high, 6 gate fins |
| upb | in | Complement of `up`, 6 gate fins |
| dn | in | Down pulse from the PFD, active high, 6 gate fins |
| dnb | in | Complement of `dn`, 6 gate fins |
| vbn | in | Bias from dactap_bias (gate of its l=40n nfin=2 reference at 10 uA) |
| i0, i1 | in | Pump code, 40 uA times (2 i1 + i0 + 1) |
| en | in | Pump enable, low sends both currents to the dummy node |
| park | in | Pulls `vctrl` to 0.5 vdd |
| fast | in | Pulls `vctrl` to 0.57 vdd, the fast check and start level |
| slow | in | Pulls `vctrl` to 0.25 vdd, the slow check level |
| vctrl | out | Control voltage, on the 0.2 pF capacitor in dactap_core |
| vdd, vss | supply | 0.7 V supply and ground |

## Interface notes

`vbn` carries the gates of 15 fins of l=40n directly, and up to 30 more through the code switches (35 fins at code 2, 45 at code 3). The block draws no DC current from `vbn`. Each of `up`, `upb`, `dn` and `dnb` loads the PFD with 6 gate fins, 4 in the steering gates and 2 in the cap's input buffer (one nmos and one pmos fin). The buffers sit on all four inputs, so `up` and `dn` still see equal loads and so do `upb` and `dnb`. `en` carries 10 gate fins. The pump's effective up and down windows match only if the PFD delivers `up` with `upb` and `dn` with `dnb` as aligned complements.

The dummy buffer's two pairs run on tails of 24 fins (about 120 uA each). In the first cut the tails were 2 fins, the buffer could source only about 6 uA for a 20 mV error at ss and 0.25 V, and in the loop at ss the dummy node sagged 50 mV below `vctrl` during acquisition, so each switch to `vctrl` shared the drain nodes' charge and the loop settled four times slower than its pump current predicts. With the wider tails a DC check at ss (`build/dev/cpdyn/buf_new.sp`) gives 22 uA of source and 12 uA of sink for a 20 mV error at 0.25 V, and a short loop deck at ss keeps the dummy node within about 15 mV. Above 0.45 V at ss the source capability falls to a few microamperes, because the PMOS pair runs out of headroom. During long one-sided pulses the dummy node still drifts, and it recovers within a few nanoseconds once the pulses align. The replica loop has a 0.5 pF capacitor on `vbp` and follows `vctrl` slowly, so allow some tens of nanoseconds after a pull or a code change before you rely on matched currents.

## Results

All figures come from the transistor schematic in the testbench `benches/blocks/cp_tb.sp`, in the runs `build/dev/cp-c1-tt`, `build/dev/cp-c1-ss` and `build/dev/cp-c1-ff`. The same bench on the circuit without the cap is in `build/dev/cp-c0-tt` and `build/dev/cp-c0-ss`. The bench stands in for dactap_bias with 10 uA into a diode-connected nmos_lvt l=40n nfin=2, drives every input through 150 ohm with 15 ps edges, and loads `vctrl` with 0.3 pF and 1 fF (both times cfac). Static currents are taken with `vctrl` held by a source, with `up` or `dn` held high and the chain ends held idle, minus the idle current. Up and down current at code 2 (uA):

| vctrl | tt up | tt down | ss up | ss down | ff up | ff down |
|---|---|---|---|---|---|---|
| 0.15 V | 102.3 | 101.2 | 96.0 | 92.2 | 106.4 | 106.1 |
| 0.35 V | 117.9 | 117.8 | 116.0 | 115.8 | 119.0 | 118.9 |
| 0.55 V | 119.9 | 120.2 | 113.5 | 118.4 | 121.8 | 121.9 |

At 0.35 V the four codes give 39.6, 78.9, 117.9 and 156.5 uA (up) at tt. The bench prints every code and point as `i_up_cK_MMMmv_ua` and `i_dn_cK_MMMmv_ua`.

The locked-like run holds `vctrl`, releases it at 1 ns and then pulses `up` and `dn` together, 30 ps wide at 2.4 GHz for 100 cycles, at code 2. Drift is the change of `vctrl` over those cycles divided by 100. The equivalent offset is the drift times the control capacitance over the pump current, which is the static phase error that this pump alone would cause in the loop.

The single-pulse runs hold `vctrl` at 0.35 V and apply one `up` or one `dn` pulse at code 2. The charge is the holding source's current less its idle level, integrated until 1.6 ns after the pulse, and dividing it by the static current gives the pulse's equivalent width. A 400 ps pulse gives the cap (`cap_up_ps`, `cap_dn_ps`) and pulses of 20 to 60 ps give the pass-through (`pass_up_40ps_ps` and so on). Before these runs, a known 40 ps current pulse of each sign is injected with the pump disabled, and the run is marked failed unless the measurement reads it within 0.4 ps. A static current below 50 uA at code 2 and 0.35 V, or a transient that stops early, also fails the run. You run the bench with `make block-cp CORNER=tt` (or ss, ff), which writes `build/dev/cp`. It takes about 8 CPU minutes.

| Figure | tt | ss | ff |
|---|---|---|---|
| cap_up_ps | 64.9 | 83.5 | 53.6 |
| cap_dn_ps | 66.0 | 84.9 | 52.8 |
| pass_up_40ps_ps | 34.38 | 30.85 | 35.80 |
| pass_dn_40ps_ps | 34.42 | 28.97 | 36.04 |
| mismatch_pct (worst over codes and the three points) | 1.20 | 6.10 | 0.38 |
| drift_150mv_uv | -88.6 | 1191.2 | -765.9 |
| drift_350mv_uv | 364.6 | 1804.5 | 21.3 |
| drift_550mv_uv | 386.6 | 448.3 | 831.7 |
| equivalent offset at 0.15 / 0.35 / 0.55 V (ps) | -0.26 / 0.93 / 0.97 | 4.29 / 5.39 / 1.37 | -1.84 / 0.05 / 1.75 |
| power_uw (code 2, 0.35 V, pulsing) | 223.2 | 200.5 | 257.0 |
| park_v (V) | 0.3494 | 0.3278 | 0.3694 |
| park_ns | 7.1 | 9.8 | 5.1 |
| fast_v (V) | 0.3985 | 0.3761 | 0.4198 |
| fast_ns | 7.4 | 9.9 | 5.3 |
| slow_v (V) | 0.1760 | 0.1658 | 0.1857 |
| slow_ns | 7.6 | 10.3 | 5.4 |

The pass-through at tt against the circuit without the cap (`cp-c0-tt`), equivalent width in ps:

| Pulse | up, no cap | up, cap | change | down, no cap | down, cap | change |
|---|---|---|---|---|---|---|
| 20 ps | 8.743 | 8.754 | +0.12% | 5.699 | 5.711 | +0.21% |
| 30 ps | 23.274 | 23.275 | 0.00% | 22.925 | 22.927 | +0.01% |
| 40 ps | 34.378 | 34.380 | +0.01% | 34.417 | 34.420 | +0.01% |
| 50 ps | 44.741 | 44.744 | +0.01% | 44.988 | 44.992 | +0.01% |
| 60 ps | 54.841 | 54.592 | -0.45% | 55.296 | 55.126 | -0.31% |

At ss the 20 to 60 ps pulses match the circuit without the cap (`cp-c0-ss`) within 0.1%, except the 20 ps pulses (+0.6% up, and +1.0% down of a 0.24 ps width). At ff the cap is 53 ps. Against the circuit without the cap on a reduced copy of the bench (`build/dev/cp-scratch/old`), pulses up to 40 ps are unchanged, 50 ps pulses lose 0.4% and 60 ps pulses are cut from 56 to 51 ps. The reset pulse plus a 20 ps error (about 47, 55 and 42 ps) stays inside the cap at every corner (65, 83 and 53 ps). The cap adds 12.3 uW at tt (223.2 against 210.9 uW) and 7.8 uW at ss (200.5 against 192.7 uW) to the pulsing run's power, because its gates switch on every pulse. The static currents, the dividers and the locked-like drift are the same as without the cap within 1.2% of the drift.

At a cap event at tt, the dummy-side gate crosses half supply 25 to 30 ps before the vctrl-side gate, and the source's drain node moves at most 64 mV from `vctrl` (43 mV for the sink), against 142 mV (237 mV) at the start of every pulse.

A pull's settling time runs from release until `vctrl` comes within 2 mV of its value at 40 ns after release. Pull voltages follow the corner's supply (0.665 V at ss, 0.735 V at ff).

The block contains 170 transistors, 6 resistors, 2 design capacitors and 82 wire loads. The cap accounts for 76 of the transistors and 38 of the wire loads.

## Known limits

- At ss the worst mismatch is 6.1% (code 3, `vctrl` = 0.55 V), above the 5% target. The point lies 35 mV above the top of the ss control range (vdd - 0.15 V = 0.515 V), where the PMOS source has about 50 mV left across it, and the replica amplifier then settles about 9 mV off. At ss and 0.15 V the worst is 4.5% (code 3).
- At ss the locked-like drift gives an equivalent offset of 4.3 ps at 0.15 V and 5.4 ps at 0.35 V. The circuit without the cap gives the same drift (1192, 1808 and 449 uV in `cp-c0-ss`), so the cap does not cause it. With the bench's 15 ps edges through 150 ohm, a short `dn` pulse passes far less charge than a short `up` pulse at ss (equivalent widths of 14.7 against 18.2 ps for 30 ps pulses), so aligned pulses leave a net up charge.
- The cap acts on the pulse inputs alone, so it also ends a pulse that is meant to be long. The loop's first compare after a start can last up to about 0.3 T, and the cap shortens it. This was not run in the loop.

## Design failures met

- The first replica amplifier used an NMOS and a PMOS pair with mirror loads. At `vctrl` = 0.55 V neither pair could pull `vbp` below about 0.28 V, so up fell 19% short. Replacing the NMOS pair with a PMOS pair fed through source followers, and summing both pairs into one symmetric load, fixed it.
- With mirror-loaded pairs the output sat away from the mirror diodes at the ends of the range and the two pairs fought, which put the replica up to 40 mV off. The shared symmetric load removed the fight.
- At ss the 16-fin PMOS switch and the sources ran out of headroom near the top of the range, and the mismatch reached 40%. The switches were doubled to 32 fins and the sources to twice the sink fins.
- Switch on-resistance first set the park and slow voltages 2% and 7% low. Each switch is now sized in proportion to its resistor and the resistors are trimmed at tt.
- The first pulse cap cut the steering from the delayed copy alone. The copy of a pulse that had just ended then still sped up the switch's turn-off: with a 56 ps cap at tt a 50 ps pulse lost 0.9% of its charge and a 60 ps pulse 7%. The cut now also needs the pulse to be still on.
- With that condition inside the enable gates themselves, the edges of the buffered inputs coupled into the enable nodes at every pulse and raised the 20 ps down charge by 0.9%. A separate cut gate ahead of the enable gates holds it to 0.2%.
- A chain of plain l=40n inverters gave 68 ps at tt but 94 ps (up) and 96 ps (down) at ss, beyond 90 ps. The l=20n stages with l=160n loads grow less from tt to ss.
- With one-fin devices in the cut stacks, ngspice found no operating point at ff (-40 C) by any stepping method, even with a 10 Tohm shunt on every node. The two-fin stacks converge at all three corners.

## Not run

Mismatch (`delvtrand`) was not run, so the figures above carry no random offset of the replica amplifier, the followers, the mirrors or the cap's chains. The crossing corners (slow and cold, fast and hot at low supply) were not run. No AC or step analysis of the replica loop or the dummy buffer was made. The cap was not run in the loop: no transistor bench with a deleted reference edge (PFD, pump, lock detector, line and control capacitor) was run, so the tap-16 excursion of a missing edge is inferred from G times the cap rather than simulated. The cap was not run with the doubled wire load. The circuit without the cap was not run at ff in the full bench. Noise was not run.
