# Charge pump (dactap_cp)

`dactap_cp` drives the control capacitor on `vctrl`. A PMOS source and an NMOS sink run all the time. Each is steered either to `vctrl` or to a dummy node, and a servo holds the dummy node at `vctrl` by trimming the sources' gate `vbp`. Between pulses both the source and the sink face the dummy node, so the servo balances the pump's own source against its own sink at the present `vctrl`; no replica branch is needed, and no replica's mismatch enters. During a compare both switch to `vctrl` at the same drain voltage, so no charge is shared.

The sinks mirror `vbn` in units of one nmos_lvt fin of l=80n, 2.9 uA each (0.59 of the bias reference's 5 uA a fin). Sixteen units always run, and the code bits add ten (i0) and sixteen (i1), so codes 0 to 3 give 16, 26, 32 and 42 units: 47, 76, 94 and 123 uA. The sources repeat the same groups in units of two pmos_lvt fins of l=40n. The weights were searched on the model so that, with the control capacitor of 0.35 pF, the loop's bandwidth stays inside 35 to 70 MHz at each band and side of park (see the datasheet's Pump code table); the currents scale with the capacitor, which was 0.2 pF with 40 uA times (code + 1).

The steering switches are one device type a side (PMOS for the source, NMOS for the sink), the same on `vctrl` and on the dummy, sixteen instances of two fins each. The release candidate had an NMOS across each dummy-side PMOS switch and a PMOS across each dummy-side NMOS switch, gated from the other side; their gates' overlap widened `up` at the top of the range and `dn` at the bottom, about 10 ps of static error at either end at ss. The gate drivers make each switch pair before it breaks, and each switch gate rises and falls at about the same rate, so the pulse a switch passes does not grow or shrink with `vctrl`.

The servo has a PMOS pair for the lower half of the range and an NMOS pair for the upper half, folded onto one mirror load; each pair turns itself off at its end of the range. Each input device is 64 single-fin instances. A zero (4 kohm and 0.4 pF) on `vbp` keeps the two integrators, the dummy node's 0.2 pF and `vbp`, stable from code 0 to code 3. With `en` low, both currents go to the dummy node and `vctrl` holds.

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
| i0, i1 | in | Pump code 2 i1 + i0: 47, 76, 94 and 123 uA |
| en | in | Pump enable, low sends both currents to the dummy node |
| park | in | Pulls `vctrl` to 0.5 vdd |
| fast | in | Pulls `vctrl` to 0.57 vdd, the fast check and start level |
| slow | in | Pulls `vctrl` to 0.25 vdd, the slow check level |
| vctrl | out | Control voltage, on the 0.35 pF capacitor in dactap_core |
| vdd, vss | supply | 0.7 V supply and ground |

## Interface notes

`vbn` carries the gates of 16 sink fins of l=80n and two servo tail fins of l=40n directly, and up to 26 more sink fins through the code switches (10 at code 1, 16 at code 2, 26 at code 3). The block draws no DC current from `vbn`. Each of `up`, `upb`, `dn` and `dnb` loads the PFD with 8 gate fins: 6 in the steering gates and 2 in the cap's input buffer (one nmos and one pmos fin). The buffers sit on all four inputs, so `up` and `dn` still see equal loads and so do `upb` and `dnb`. `en` carries 10 gate fins. The pump's effective up and down windows match only if the PFD delivers `up` with `upb` and `dn` with `dnb` as aligned complements.

The servo replaces the release candidate's dummy buffer, whose two pairs ran on 120 uA tails. The servo holds the dummy node through the sources alone, so a long one-sided pulse (a compare during acquisition, or a held `up` or `dn`) leaves the dummy node with one side's current and moves it; the servo then moves `vbp` and recovers once the pulses align. A DC operating point with `up` or `dn` held therefore runs `vbp` to a rail: to measure the static currents, hold `vbp` at its idle level through 1 ohm, as the testbench and the model fits' pump deck do. The testbench also holds the dummy node at `vctrl` through 1 ohm, because without that hold no operating point was found. No AC or step analysis of the servo alone was made; how fast the loop's error settles after acquisition is read from the transistor loop runs (datasheet).

## Results

All figures in this table come from the transistor schematic in the testbench `benches/blocks/cp_tb.sp` at tt, run from the repository root as `build/venv/bin/python tools/simrun.py benches/blocks/cp_tb.sp --dir build/dev/cp-tt-servo --corner tt --cells dactap_cp`, in `build/dev/cp-tt-servo` (`run.log`). The run took 630 CPU seconds on one thread. ss and ff were not run on this pump.

| Figure | tt |
|---|---|
| up / down at code 2, 0.15 V (uA) | 81.97 / 81.97 |
| up / down at code 2, 0.35 V (uA) | 94.30 / 94.28 |
| up / down at code 2, 0.55 V (uA) | 96.24 / 96.29 |
| up at 0.35 V, codes 0 to 3 (uA) | 47.40, 76.77, 94.30, 123.37 |
| mismatch_pct (worst over codes and the three points) | 0.075 |
| idle power at 0.35 V, codes 0 to 3 (uW) | 52.6, 73.1, 85.4, 105.7 |
| power_uw (code 2, 0.35 V, pulsing) | 104.0 |
| drift_150mv_uv / drift_350mv_uv / drift_550mv_uv | 223.9 / 255.9 / 367.4 |
| equivalent offset at 0.15 / 0.35 / 0.55 V (ps) | 0.96 / 0.95 / 1.34 |
| check_up_ps / check_dn_ps | 40.002 / 40.003 |
| pass 20 / 30 / 40 / 50 / 60 ps, up (ps) | 17.20 / 27.89 / 38.17 / 48.33 / 58.45 |
| pass 20 / 30 / 40 / 50 / 60 ps, down (ps) | 15.92 / 26.89 / 37.31 / 47.57 / 57.77 |
| cap_up_ps / cap_dn_ps | 74.6 / 74.5 |
| park_v (V) / park_ns | 0.3494 / 8.3 |
| fast_v (V) / fast_ns | 0.3985 / 8.6 |
| slow_v (V) / slow_ns | 0.1760 / 8.8 |

The bench prints every static current as `i_up_cK_MMMmv_ua` and `i_dn_cK_MMMmv_ua` and the idle power as `power_cK_idle_uw`. The up and down currents agree within 0.08% at every code and point, because `vbp` is held at the level the servo set at that very point. The idle power stays inside the plan's 150 uW at every code.

The cap reads 74.6 ps at tt, not the 65 ps given above. In a 400 ps `up` pulse run with 2 ps steps, the chain's output crosses half supply 53 ps after `up` and the vctrl-side gate opens 96 ps after `up`, and the equivalent width is 74.6 ps as in the bench. If the cap grows 1.29 times from tt to ss as stated above, it would be about 96 ps at ss, above the 90 ps bound. This was not run.

The static currents are taken as for the release candidate, with three holds through 1 ohm: the chain ends at their idle levels, `vbp` at the level that the servo sets at that code and `vctrl` with both inputs idle, and the dummy node at `vctrl`. Without the dummy hold, a held `up` or `dn` runs the dummy node to a rail, and no operating point was found by any stepping method. The dummy node sits near `vctrl` during a pulse, and its hold carries only the other side's current, so the current into `vctrl` is unchanged. The locked-like runs and the drift window (100 cycles) are as for the release candidate. Over 100 cycles the drift of single cycles scatters between about 210 and 360 uV at 0.35 V, and shorter windows read up to 8% higher, so the full window is kept. The single pulses now come at 0.8 ns instead of 2 ns, with the same 0.5 ns baseline and 2.1 ns integration, because each run starts from its operating point with `vctrl` held.

Every run with pulses limits the time step to 10 ps. The nodes of the cap's chains hold far less charge than ngspice's default charge tolerance, so the step control does not see their edges, and with 20 ps or 50 ps steps the step after the first pulse failed (timestep too small). The single-pulse and check runs also set the charge tolerance to 1e-18 C, which put a 40 ps pulse within 0.01 ps of a run with 1 ps steps (0.35 ps off without it). The bench takes about 10.5 CPU minutes, against 5 aimed at. Each time point costs about 20 ms, because the bench runs the cell's single-fin instances one by one (about 1100 transistors), and the three 100-cycle runs take about 6.5 of those minutes. The release candidate's 1 ps step would take well over an hour.

Everything below in this section is the release candidate's pump (replica amplifier on a quarter-scale branch, 40 uA times code + 1, 0.3 pF on the bench), kept as the record of that design.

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

On this pump the balance bench draws every device of the pump and detector for ten seeds at each corner; the block bench's figures above, of the release candidate's pump, carry no random offset of the replica amplifier, the followers, the mirrors or the cap's chains. The crossing corners (slow and cold, fast and hot at low supply) were not run. The servo pump's block bench was run at tt only, so its ss and ff figures are missing, including the cap at ss. No AC or step analysis of the replica loop or the dummy buffer, or of this pump's servo, was made. The cap runs in the loop only in the loop bench's missing-pulse events at tt (datasheet, Missing input pulses); at ss and ff the tap-16 excursion of a missing edge is inferred from G times the fitted cap. The cap was not run with the doubled wire load. The circuit without the cap was not run at ff in the full bench. Noise was not run.
