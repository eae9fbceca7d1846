# Lock detector (dactap_lockdet)

`dactap_lockdet` tells the logic whether the loop is in lock and whether the input clock is present. It contains a window check on the PFD pulses (`inwin`) and a clock-presence detector (`ckok`). Both are built from `nmos_lvt` and `pmos_lvt` devices in one subcircuit, `circuits/dactap_lockdet.sp`.

## Window check

The up and dn pulses are combined into one pulse by an OR gate. Its leading edge runs down a chain of plain inverters and clocks a static master-slave flip-flop about W later. The flip-flop samples the OR of up and dn. If either pulse is still high at that moment, the wider pulse was longer than W and `inwin` goes low. Otherwise `inwin` goes high. The result is updated on every PFD pulse and held while no pulses arrive, for example during a flush.

Because the PFD pulses always end together after its reset, the OR is as wide as the wider pulse. One flip-flop therefore serves both up and dn.

W is made of gate delays, like the PFD's reset path, so W and the PFD's aligned pulse width move together over corners. At tt, W is 34 ps, which is the 25 ps aligned width plus about 9 ps. With a PFD whose width follows the gate delay, a 4 ps phase error reads in window at every corner.

When up and dn rise within a few picoseconds of each other, the OR gate switches faster and W is about 3 ps shorter (`window_both_ps`). This is the case near lock, where it still leaves 6 ps of margin over a 25 ps aligned pulse at tt.

## Clock presence

Each half period of `ck` discharges one of two 10 fF nodes, and a 150 kohm resistor charges each node. If `ck` stops high or low, one node charges past the threshold of a NOR gate after about 1.2 ns at tt (the time constant is 1.5 ns), and `ckok` falls. The first edge of `ck` after a restart clears the node, so `ckok` returns within one edge. `ckok` is derived from `ck` alone, so gating `ref` during a flush has no effect on it. The resistors were 200 kohm in the first cut, which let `ckok` fall only 5.2 periods after a stop at 2.4 GHz at ss; the logic bench allows five.

Note that the fall time scales with `rfac` times `cfac`. A slow clock with half periods longer than the fall time (about 0.85 ns at ff with 150 kohm) will also drop `ckok`. This is estimated from the fall times and was not simulated.

## Ports

| Port | Direction | Description |
|---|---|---|
| ck | input | Ungated input clock, 4 gate fins |
| ref | input | Reference clock, not connected inside the block, no load |
| up | input | PFD up pulse, 2 gate fins |
| dn | input | PFD dn pulse, 2 gate fins |
| inwin | output | 1 when the latest up and dn pulses were both shorter than W |
| ckok | output | 1 while `ck` toggles, asynchronous |
| vdd, vss | supply | |

Both outputs are full-swing CMOS and are driven by minimum inverters, sized for a load of 2 gate fins. They power up in an unknown state (`inwin`) or low (`ckok`, until the first `ck` edge).

## Results

The figures below come from the transistor schematic on `benches/blocks/lockdet_tb.sp`. The testbench drives `ref`, `ck`, `up` and `dn` through 150 ohm with 15 ps edges and loads each output with an inverter of 2 gate fins. Pulse widths are taken at half swing. Each `inwin` case is run twice, once after two 60 ps pulses and once after two 20 ps pulses, and 1 is printed only where both runs read in window. `inwin_stuck` counts the cases where the two runs disagree, that is, where the result followed the preset. The window is found by bisection from the out-of-window state.

| Figure | tt | ss | ff |
|---|---|---|---|
| inwin_up20, inwin_dn20, inwin_both20 | 1 | 1 | 1 |
| inwin_up30, inwin_dn30, inwin_both30 | 1 | 1 | 0 |
| inwin_up40, inwin_dn40, inwin_both40 | 0 | 1 | 0 |
| inwin_up60, inwin_dn60, inwin_both60 | 0 | 0 | 0 |
| inwin_stuck | 0 | 0 | 0 |
| window_up_ps | 34.3 | 47.1 | 25.7 |
| window_dn_ps | 34.3 | 47.1 | 25.7 |
| window_both_ps | 31.3 | 42.7 | 23.5 |
| ckok_min_running (1.6 GHz) | 1.000 | 1.000 | 1.000 |
| ckok_fall_ns, stopped low (1.6 GHz) | 1.58 | 2.17 | 1.13 |
| ckok_fall_ns, stopped high (1.6 GHz) | 1.51 | 2.05 | 1.08 |
| ckok_rise_ns (1.6 GHz) | 0.061 | 0.077 | 0.045 |
| ckok_min_running_2g4 | 1.000 | 1.000 | 1.000 |
| ckok_fall_ns_2g4 | 1.58 | 2.17 | 1.13 |
| ckok_rise_ns_2g4 | 0.060 | 0.076 | 0.045 |
| power_uw (2.4 GHz, 30 ps pulses) | 13.8 | 11.5 | 17.1 |

The table above was made with the trim loads as gates tied across vss and 200 kohm presence resistors. Those gates left the model's internal node singular at the whole loop's operating point, so they were replaced by 0.1 fF capacitors. The block bench at tt after that change gives `window_up_ps` and `window_dn_ps` of 34.9 ps and `window_both_ps` of 32.0 ps, with every `inwin` case as in the tt column. The ss and ff columns were not run again.

With the presence resistors at 150 kohm, the block bench at tt (`make block-lockdet`) gives `ckok_fall_ns` of 1.19 ns stopped low and 1.14 ns stopped high, `ckok_rise_ns` of 0.066 ns, `ckok_min_running` of 1.000 at 1.6 and 2.4 GHz, every `inwin` case and window as in the line above, and 15.2 uW. At ss and ff the block bench was not run again; the model bench's timing deck (`signoff sim signoff/dactap.toml model --corner ss`, and ff) gives a fall of 1.63 ns at ss and 0.85 ns at ff after a stop at 2.4 GHz.

The 40 ps case reads in window at ss and the 30 ps case out of window at ff, because W follows the gate delay. The PFD's aligned width is expected to move the same way. For a 4 ps error to read in and a 10 ps error to read out, the aligned width must lie between `window_up_ps` minus 10 ps and `window_both_ps` minus 4 ps. That is 24 to 27 ps at tt, 37 to 39 ps at ss and 16 to 19 ps at ff. If the PFD is only 1.33 times slower at ss (33 ps), a 10 ps error still reads in at ss, and errors beyond about 14 ps read out.

## Device count

The block contains 70 transistors, 2 resistors, 2 capacitors and 36 wire loads.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The window depended on the previous result by 6 ps. | A transmission gate into the slave let the slave's feedback drive the master back during the clock skew. | The slave is fed by a clocked inverter from the master node. |
| A 20 ps pulse left `inwin` stuck at ss. | The open master loaded the delay line at d2, so short pulses died halfway down the line. | The master has its own data inverter, and two skewed stages stretch the clock pulse. |
| up alone gave a window 3.5 ps longer than dn alone. | The single pull-down stack left its inner node hanging on the output for one input only. | The pull-down is split into two stacks in opposite order. |

The dummy trim loads produce a singular-matrix warning on their thermal node during gmin stepping at the operating point. The operating point still converges, and the transient runs to its stop time.

## Not run

Mismatch, the crossings of slow with cold and fast with hot, doubled wire loads and a PFD-driven case were not run. The phase-error thresholds above assume a PFD whose width follows the gate delay and were not simulated with the PFD itself.
