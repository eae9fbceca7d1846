# Charge pump (dactap_cp)

`dactap_cp` drives the control capacitor on `vctrl`. A PMOS source and an NMOS sink run all the time. Each is steered either to `vctrl` or to a dummy node, and a unity-gain buffer holds the dummy node at `vctrl`. The sources therefore stay at the same drain voltage whichever way they point, and no charge is shared when they switch.

The sinks mirror `vbn` in units of nmos_lvt l=40n nfin=2 (10 uA each), and the code bits switch the gates of two extra groups, so the pump gives 40 uA times (code + 1), with code = 2 i1 + i0. The sources are set by a quarter-scale replica of one steered branch. An amplifier drives the source gate (`vbp`) until the replica's middle node sits at `vctrl`, so the up current equals the down current at whatever `vctrl` and code you use. One of the amplifier's two PMOS pairs sees its inputs directly and the other sees them shifted down by a source follower, which keeps the loop working across the whole control range at 0.7 V.

The steering switches are driven by gates that combine `up`, `upb`, `dn` and `dnb` with `en`. With `en` low, both currents go to the dummy node and `vctrl` holds. The switch drivers are skewed so that each switch pair makes before it breaks. Each dummy-side switch has a complementary device across it (an NMOS beside the source's PMOS switch and a PMOS beside the sink's NMOS switch, 32 fins each, gated by the other switch's gate), so that the source's and sink's drain nodes follow the dummy at either end of the range. Without them the source's drain node sat 129 mV above `vctrl` at 0.15 V and the sink's 124 mV below it at 0.55 V (tt), and every pulse began by dumping that step into `vctrl`: driven by the detector, the pump at code 0 balanced anywhere from -18 to +25 ps of skew over the range, against -2.8 to +7.1 ps with them (charge deck of the model bench, `build/dev/cpx-tt-*` and `build/signoff/params-tt`).

`park`, `fast` and `slow` each connect a resistor divider to `vctrl` through a PMOS switch at `vdd` and an NMOS switch at `vss`. The ratios are 0.5, 0.786 and 0.214 of the supply. With all three low, the dividers draw no current. You must hold `en` low while any of them is high, and you must never assert two of them at once.

## Ports

| Port | Direction | Description |
|---|---|---|
| up | in | Up pulse from the PFD, active high, 4 gate fins |
| upb | in | Complement of `up`, 4 gate fins |
| dn | in | Down pulse from the PFD, active high, 4 gate fins |
| dnb | in | Complement of `dn`, 4 gate fins |
| vbn | in | Bias from dactap_bias (gate of its l=40n nfin=2 reference at 10 uA) |
| i0, i1 | in | Pump code, 40 uA times (2 i1 + i0 + 1) |
| en | in | Pump enable, low sends both currents to the dummy node |
| park | in | Pulls `vctrl` to 0.5 vdd |
| fast | in | Pulls `vctrl` to 0.786 vdd (vdd - 0.15 V at 0.7 V) |
| slow | in | Pulls `vctrl` to 0.214 vdd (0.15 V at 0.7 V) |
| vctrl | out | Control voltage, on the 0.3 pF capacitor in dactap_core |
| vdd, vss | supply | 0.7 V supply and ground |

## Interface notes

`vbn` carries the gates of 15 fins of l=40n directly, and up to 30 more through the code switches (35 fins at code 2, 45 at code 3). The block draws no DC current from `vbn`. Each of `up`, `upb`, `dn` and `dnb` loads the PFD with exactly 4 gate fins. The pump's effective up and down windows match only if the PFD delivers `up` with `upb` and `dn` with `dnb` as aligned complements.

The dummy buffer's two pairs run on tails of 24 fins (about 120 uA each). In the first cut the tails were 2 fins, the buffer could source only about 6 uA for a 20 mV error at ss and 0.25 V, and in the loop at ss the dummy node sagged 50 mV below `vctrl` during acquisition, so each switch to `vctrl` shared the drain nodes' charge and the loop settled four times slower than its pump current predicts. With the wider tails a DC check at ss (`build/dev/cpdyn/buf_new.sp`) gives 22 uA of source and 12 uA of sink for a 20 mV error at 0.25 V, and a short loop deck at ss keeps the dummy node within about 15 mV. Above 0.45 V at ss the source capability falls to a few microamperes, because the PMOS pair runs out of headroom. During long one-sided pulses the dummy node still drifts, and it recovers within a few nanoseconds once the pulses align. The replica loop has a 0.5 pF capacitor on `vbp` and follows `vctrl` slowly, so allow some tens of nanoseconds after a pull or a code change before you rely on matched currents.

## Results

All figures come from the transistor schematic in the testbench `benches/blocks/cp_tb.sp`. The bench stands in for dactap_bias with 10 uA into a diode-connected nmos_lvt l=40n nfin=2, drives every input through 150 ohm with 15 ps edges, and loads `vctrl` with 0.3 pF and 1 fF (both times cfac). Static currents are taken with `vctrl` held by a source, with `up` or `dn` held high, minus the idle current. Up and down current at code 2 (uA):

| vctrl | tt up | tt down | ss up | ss down | ff up | ff down |
|---|---|---|---|---|---|---|
| 0.15 V | 102.3 | 101.2 | 96.0 | 92.1 | 106.4 | 106.1 |
| 0.35 V | 117.9 | 117.8 | 116.0 | 115.7 | 119.0 | 118.9 |
| 0.55 V | 119.9 | 120.2 | 113.4 | 118.3 | 121.8 | 121.9 |

At 0.35 V the four codes give 39.6, 78.9, 117.9 and 156.5 uA (up) at tt. The bench prints every code and point as `i_up_cK_MMMmv_ua` and `i_dn_cK_MMMmv_ua`.

The locked-like run holds `vctrl`, releases it at 1 ns and then pulses `up` and `dn` together, 30 ps wide at 2.4 GHz for 100 cycles, at code 2. Drift is the change of `vctrl` over those cycles divided by 100. The equivalent offset is the drift times the control capacitance over the pump current, which is the static phase error that this pump alone would cause in the loop.

| Figure | tt | ss | ff |
|---|---|---|---|
| mismatch_pct (worst over codes and the three points) | 1.20 | 6.12 | 0.38 |
| drift_150mv_uv | 483.6 | 785.7 | 78.6 |
| drift_350mv_uv | -167.0 | -239.3 | -16.5 |
| drift_550mv_uv | -373.0 | 75.4 | -235.6 |
| equivalent offset at 0.15 / 0.35 / 0.55 V (ps) | 1.43 / -0.43 / -0.93 | 2.88 / -0.71 / 0.22 | 0.19 / -0.04 / -0.49 |
| power_uw (code 2, 0.35 V, pulsing) | 134.5 | 123.7 | 146.5 |
| park_v (V) | 0.3494 | 0.3279 | 0.3694 |
| park_ns | 7.1 | 9.8 | 5.1 |
| fast_v (V) | 0.5510 | 0.5222 | 0.5793 |
| fast_ns | 8.1 | 11.0 | 5.8 |
| slow_v (V) | 0.1495 | 0.1406 | 0.1580 |
| slow_ns | 8.1 | 11.1 | 5.8 |

A pull's settling time runs from release until `vctrl` comes within 2 mV of its value at 40 ns after release. Pull voltages follow the corner's supply (0.665 V at ss, 0.735 V at ff).

The block contains 92 transistors, 6 resistors, 2 design capacitors and 44 wire loads.

## Known limits

- At ss the worst mismatch is 6.1% (code 3, `vctrl` = 0.55 V), above the 5% target. The point lies 35 mV above the top of the ss control range (vdd - 0.15 V = 0.515 V), where the PMOS source has about 50 mV left across it, and the replica amplifier then settles about 9 mV off. At ss and 0.15 V the worst is 4.6% (code 3).
- The locked-like drift at 0.15 V gives an equivalent offset of 1.4 ps at tt and 2.9 ps at ss. Most of it is switch timing rather than static mismatch, because the turn-on points of the PMOS and NMOS switches move in opposite directions with `vctrl`.

## Design failures met

- The first replica amplifier used an NMOS and a PMOS pair with mirror loads. At `vctrl` = 0.55 V neither pair could pull `vbp` below about 0.28 V, so up fell 19% short. Replacing the NMOS pair with a PMOS pair fed through source followers, and summing both pairs into one symmetric load, fixed it.
- With mirror-loaded pairs the output sat away from the mirror diodes at the ends of the range and the two pairs fought, which put the replica up to 40 mV off. The shared symmetric load removed the fight.
- At ss the 16-fin PMOS switch and the sources ran out of headroom near the top of the range, and the mismatch reached 40%. The switches were doubled to 32 fins and the sources to twice the sink fins. The larger switches raised the locked-like drift at tt from about 130 to 480 uV a cycle at 0.15 V, which is the open item above.
- Switch on-resistance first set the park and slow voltages 2% and 7% low. Each switch is now sized in proportion to its resistor and the resistors are trimmed at tt.

## Not run

Mismatch (`delvtrand`) was not run, so the figures above carry no random offset of the replica amplifier, the followers or the mirrors. The crossing corners (slow and cold, fast and hot at low supply) were not run. No AC or step analysis of the replica loop or the dummy buffer was made, and no one-sided pulse or code-change transient was simulated in this block's bench. The results above were made with the first cut's 2-fin buffer tails; the block bench was not run again after the tails were widened or the complementary switches were added, and the pump figures of the model bench (`signoff sim signoff/dactap.toml model`, printed in its log) are the ones that hold now. Noise was not run.
