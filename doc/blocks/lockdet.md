# Lock detector (dactap_lockdet)

`dactap_lockdet` tells the logic whether the loop is in lock and whether the input clock is present. It contains a window check on the PFD pulses (`inwin`) and a clock-presence detector (`ckok`). Both are built from `nmos_lvt` and `pmos_lvt` devices in one subcircuit, `circuits/dactap_lockdet.sp`.

## Window check

The up and dn pulses are combined into one pulse by an OR gate. Its leading edge runs down a chain of plain inverters and clocks a static master-slave flip-flop about W later. The flip-flop samples the OR of up and dn. If either pulse is still high at that moment, the wider pulse was longer than W and `inwin` goes low. Otherwise `inwin` goes high. The result is updated on every PFD pulse and held while no pulses arrive, for example during a flush.

Because the PFD pulses always end together after its reset, the OR is as wide as the wider pulse. One flip-flop therefore serves both up and dn.

W is made of gate delays, like the PFD's reset path, so W and the PFD's aligned pulse width move together over corners. Six inverters and two 0.15 fF trims set W to 27.0 ps at tt for one pulse (`window_up_ps`), 7.4 ps over the PFD's aligned pulse of 19.6 ps (PFD block bench). The model fits, which drive the block with the PFD itself, read the window at 27.2, 38.5 and 19.4 ps at tt, ss and ff against aligned pulses of 20.1, 26.7 and 16.0 ps (timing decks of `signoff sim signoff/dactap.toml model --corner CORNER --out build/signoff/params-CORNER`, transistors): a lock reads in window up to 7.0, 11.8 and 3.4 ps off.

When up and dn rise within a few picoseconds of each other, the OR gate switches faster and W is 3 to 4.5 ps shorter (`window_both_ps`).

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

The figures below come from the transistor schematic on `benches/blocks/lockdet_tb.sp` (`make block-lockdet CORNER=tt`, ss and ff; run folders `build/dev/lockdet-CORNER`). The testbench drives `ref`, `ck`, `up` and `dn` through 150 ohm with 15 ps edges and loads each output with an inverter of 2 gate fins. Pulse widths are taken at half swing. Each `inwin` case is run twice, once after two 60 ps pulses and once after two 20 ps pulses, and 1 is printed only where both runs read in window. `inwin_stuck` counts the cases where the two runs disagree, that is, where the result followed the preset. The window is found by bisection from the out-of-window state, from 12 to 60 ps; the tt and ss runs bisected from 20 ps, which their windows lie above.

| Figure | tt | ss | ff |
|---|---|---|---|
| inwin_up20, inwin_dn20, inwin_both20 | 1 | 1 | 0 |
| inwin_up30, inwin_dn30, inwin_both30 | 0 | 1 | 0 |
| inwin_up40, inwin_dn40, inwin_both40 | 0 | 0 | 0 |
| inwin_up60, inwin_dn60, inwin_both60 | 0 | 0 | 0 |
| inwin_stuck | 0 | 0 | 0 |
| window_up_ps | 27.0 | 38.4 | 19.4 |
| window_dn_ps | 27.0 | 38.4 | 19.4 |
| window_both_ps | 23.8 | 34.0 | 14.9 |
| ckok_min_running (1.6 GHz) | 1.000 | 1.000 | 1.000 |
| ckok_fall_ns, stopped low (1.6 GHz) | 1.19 | 1.63 | 0.85 |
| ckok_fall_ns, stopped high (1.6 GHz) | 1.14 | 1.54 | 0.81 |
| ckok_rise_ns (1.6 GHz) | 0.066 | 0.089 | 0.047 |
| ckok_min_running_2g4 | 1.000 | 1.000 | 1.000 |
| ckok_fall_ns_2g4 | 1.19 | 1.63 | 0.85 |
| ckok_rise_ns_2g4 | 0.066 | 0.088 | 0.047 |
| power_uw (2.4 GHz, 30 ps pulses) | 14.8 | 12.3 | 18.0 |

The same bench with 0.1 fF trims at ss (`build/dev/lockdet-ss-trim01`) gives 36.0 and 31.6 ps, with 0.2 fF (not kept) 40.7 and 36.3 ps and `inwin_stuck` 2: the 20 ps pulses at ss no longer clocked the flip-flop.

`window_both_ps` at ff, 14.9 ps, lies below the PFD's aligned pulse of 15.4 ps from the PFD block bench; the block bench's square 15 ps edges are not the PFD's own, and the fit above, with the PFD driving the block, reads the window 3.4 ps over the pulse at ff. That margin at ff is the smallest of the three corners and is what the balance bench's static error at ff must stay under.

## Device count

The block contains 64 transistors, 2 resistors, 4 capacitors and 34 wire loads.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The window depended on the previous result by 6 ps. | A transmission gate into the slave let the slave's feedback drive the master back during the clock skew. | The slave is fed by a clocked inverter from the master node. |
| A 20 ps pulse left `inwin` stuck at ss. | The open master loaded the delay line at d2, so short pulses died halfway down the line. | The master has its own data inverter, and two skewed stages stretch the clock pulse. |
| up alone gave a window 3.5 ps longer than dn alone. | The single pull-down stack left its inner node hanging on the output for one input only. | The pull-down is split into two stacks in opposite order. |
| With the PFD at three times its size the window lay 16, 22 and 11 ps over the aligned pulse at tt, ss and ff (model fits), and the logic bench's die beyond band 1's reach at ss locked at the end of the control range instead of finding no band. | Eight delay stages were sized for the PFD's earlier 25 ps pulse. | Six stages with 0.15 fF trims (7.0, 11.8 and 3.4 ps over the pulse). |

The dummy trim loads produce a singular-matrix warning on their thermal node during gmin stepping at the operating point. The operating point still converges, and the transient runs to its stop time.

## Not run

Mismatch, the crossings of slow with cold and fast with hot and doubled wire loads were not run on this block bench. The block bench has no PFD-driven case; the PFD drives the block only in the model fits' timing deck, whose windows are quoted above.
