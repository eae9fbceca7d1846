# dactap_bias

`dactap_bias` is a beta multiplier with a start-up circuit. It supplies `vbn`, the gate voltage of a diode-connected nmos_lvt (l=40n, nfin=2) that carries 10 uA at tt. You copy the current with nmos_lvt l=40n devices, one nfin=2 unit for each 10 uA.

## Design

The reference device sits beside a degenerated device eight times its size (four units of nfin=4) with 10 kohm in its source. A pmos_lvt mirror (l=40n, nfin=2) forces equal currents in the two sides. The ratio of 8 lowers the loop gain of the multiplier, so `vbn` settles faster than with the usual ratio of 4. The current is set by the resistor and is close to 10 uA at all three corners because the temperature and process shifts partly cancel.

A start-up detector drives `x` high while `en` is high and `vbn` is below about 0.3 V. `x` turns on a pull-down on the mirror gate, which forces current into the reference device until the detector releases. The detector trips between 0.26 and 0.30 V at nominal supply. That is 53 mV below the running `vbn` at ff, 88 mV at tt and 125 mV at ss. Its long single-fin pmos limits its standing current to about 1 uA.

When `en` is low, `vbn` is pulled to vss, the mirror gate is pulled to vdd and the detector output is held low, so no branch conducts. A 120 fF capacitor (times `cfac`) on `vbn` holds it against coupling from switching nearby.

## Ports

| Port | Direction | Description |
|---|---|---|
| en | input | Enable, active high, full swing |
| vbn | output | Bias voltage, about 0.37 V at tt, 0 V when disabled |
| vdd | supply | 0.7 V |
| vss | supply | Ground |

## Results

The figures below come from the transistor schematic on the block testbench `benches/blocks/bias_tb.sp`. The testbench loads `vbn` with 24 gate fins of nmos_lvt l=40n plus a mirror copy (l=40n, nfin=2, drain at 0.35 V) that reports the current. `en` is driven through 150 ohm with 20 ps edges. The supply is ramped from 0 V in 1 ns with `en` high, `en` is low from 30 to 60 ns, and the supply then steps to 0.95 vdd and 1.05 vdd.

| Figure | tt | ss | ff |
|---|---|---|---|
| i_ref_ua | 10.07 | 9.81 | 9.69 |
| power_uw | 14.97 | 14.28 | 15.52 |
| startup_ns | 8.96 | 12.18 | 5.16 |
| startup_powerup_ns | 9.68 | 12.88 | 5.89 |
| off_current_ua | 0.0016 | 0.034 | 0.00025 |
| i_ref_lowvdd_ua | 9.63 | 9.04 | 9.41 |
| i_ref_highvdd_ua | 10.45 | 10.51 | 9.95 |
| vbn_kick_mv | 5.3 | 4.4 | 6.5 |

`startup_ns` runs from the `en` crossing at half supply until the mirror copy stays within 2% of its final current. `startup_powerup_ns` runs from the start of the supply ramp. `vbn_kick_mv` is the peak disturbance of `vbn` when a full-swing edge couples through 1 fF, which is about three times the gate-drain charge of the 24 load fins.

The same testbench was also run once at two crossings of the ranges. At ss, -40 C, 0.665 V with rfac and cfac at 1.15, the current is 7.04 uA and `startup_ns` is 13.5 ns. At ff, 125 C, 0.665 V with rfac and cfac at 0.85, the current is 14.0 uA and `startup_ns` is 6.1 ns. Both start from power-up and from `en`.

The block contains 16 transistors, one resistor, the decoupling capacitor and six wire loads.

## Notes for neighbouring blocks

The current moves by about 4 to 8% for a 5% change of supply, because neither side of the multiplier is cascoded. There is no headroom for a cascode at 0.665 V. Across the two crossings above, the current spans 7.0 to 14.0 uA, so a block that mirrors `vbn` must tolerate that range.

## Failures found in design

The first cut used a ratio of 4 and 0.5 pF on `vbn`. It had not settled 30 ns after power-up at tt, because the detector releases at about 30% of the final current and the multiplier then approaches its operating point with a time constant of about 9 ns. The ratio was raised to 8 and the capacitor cut to 120 fF, which brings the start within 13 ns at ss.

Transients stopped with a time step too small, once while the block was disabled and once during the supply ramp at ss and -40 C. Newton was chasing nanoamp leakage currents at the default abstol, so the testbench sets abstol to 10 pA.

## Not run

Mismatch, `.noise` and the remaining crossings of temperature, supply and passives were not run. The startup figures have not been checked with a 20 mV threshold draw on the detector devices, which is the case that narrows the 53 mV trip margin at ff.
