# Start control (dactap_startctl)

The start control releases the delay line and the PFD in the order that lets the loop lock only to one period. It contains two static master-slave flip-flops clocked on the falling edge of `ck`, a short release window, and two set-reset latches that record which PFD output fired first after release. All of it is written out transistor by transistor in `circuits/dactap_startctl.sp`.

## Operation

While `start` is low, `en_line` and `en_ref` are low and `clr` is high, so the PFD is held clear. When `start` rises, the first flip-flop takes it on the next falling edge of `ck`. At that edge `en_line` rises and `clr` falls. The second flip-flop takes it one period later, and `en_ref` rises on that falling edge. Rising edge n of `ck` is therefore the first to enter the line, and reference edge n+1 is the first to reach the PFD. While `start` stays high, both enables stay high.

When `start` falls, `en_line` and `en_ref` fall together at the next falling edge of `ck`, and `clr` rises with them. `en_ref` is the NOR of the two slave nodes, so it drops with the first flip-flop and does not wait for the second.

Every change lands while `ck` is low, well inside the 208 ps low phase at 2.4 GHz, because inbuf gates `ck` with the enables.

## First-compare result

`late` tells the logic whether the line is slower than one period. It is cleared at release and then set to 1 if `up` rises before `dn`, or left at 0 if `dn` rises first. It holds until the next release, so you can read it during the flush that follows.

The clear is an internal pulse that runs from release until the master of the second flip-flop follows at the next rising edge of `ck` (about 25 ps after that edge at tt). No PFD pulse can arrive during it, because the first line edge enters at its end and the reference input is still closed. A `dn` pulse sets a latch that blocks `up` from setting `late`. Pulses before release therefore have no effect, and neither do the tracking pulses after the first decision. The set path of `late` is also gated by the first flip-flop, so an `up` pulse during the flush cannot change it.

## Ports

| Port | Direction | Description | Load or drive |
|---|---|---|---|
| ck | in | Input clock | 4 gate fins |
| start | in | Start request from the logic, full swing | pass-gate diffusion of 2 fins |
| up | in | PFD up output | 2 gate fins |
| dn | in | PFD down output | 2 gate fins |
| en_line | out | Line enable for inbuf | drives 4 gate fins |
| en_ref | out | Reference enable for inbuf | drives 4 gate fins |
| clr | out | PFD clear, high while held | drives 8 gate fins |
| late | out | 1 when the first pulse after release was `up` | drives 2 gate fins |
| vdd, vss | supply | | |

A rising `start` that crosses vdd/2 at least 5 ps before a falling edge of `ck` is taken at that edge (measured at tt, ss and ff). A later request releases one period later. Keep `start` at least 15 ps away from every falling edge of `ck` to avoid a slow or metastable `en_line` edge.

## Results

The figures come from the transistor schematic on the testbench `benches/blocks/startctl_tb.sp`, with `ck` at 2.4 GHz and 1.6 GHz through 150 ohm with 17 ps edges. Each output carries the gate load listed above. Delays are measured at vdd/2 from the falling edge of `ck` at the block pin. Where two trials give a figure, the worst is printed.

| Figure | tt | ss | ff |
|---|---|---|---|
| t_en_line_ps (2.4 GHz) | 21.2 | 26.6 | 17.4 |
| t_clr_fall_ps | 33.1 | 42.7 | 26.7 |
| t_en_ref_ps | 19.7 | 24.8 | 16.2 |
| t_en_ref_minus_en_line_ps (2.4 GHz) | 415.2 | 414.9 | 415.4 |
| t_en_ref_minus_en_line_ps (1.6 GHz) | 623.5 | 623.3 | 623.8 |
| t_disable_ps | 25.4 | 32.8 | 20.3 |
| t_disable_skew_ps | 2.5 | 3.4 | 2.0 |
| t_clr_rise_ps | 35.8 | 46.4 | 28.7 |
| t_window_end_ps | 25.6 | 33.1 | 20.3 |
| late_up_first | 1 | 1 | 1 |
| late_dn_first | 0 | 0 | 0 |
| late_held_in_flush | 1 | 1 | 1 |
| late_after_release | 0 | 0 | 0 |
| power_uw (2.4 GHz) | 1.70 | 1.51 | 2.09 |
| power_uw (1.6 GHz) | 1.14 | 1.04 | 1.39 |

The timing figures at 1.6 GHz agree with those at 2.4 GHz within 0.1 ps. Both trials of the testbench put pulses of the opposite sign before release (`dn` before the up-first trial, `up` during the flush before the dn-first trial), and follow the first decision with tracking pulses of the other order. Power is the block's own supply over two tracking periods with no PFD pulses, and excludes the charge that the clock source puts into the `ck` pin. It is far below the 60 uW budget.

The block contains 70 transistors and 35 wire capacitors.

## Design notes

No design failure was found on this testbench at tt, ss or ff. In a `.control` section, ngspice reads `>` and `<` in a `let` expression as redirection, so the testbench compares with `gt` and `lt`.

The hold race between the two flip-flops was checked separately at tt and ff. At the release edge, the master node of the second flip-flop moves by at most 19 mV before it closes.

## Not run

The crossings of process, supply and temperature (slow and cold, fast and hot at low supply) and any mismatch run were not made. Metastability of the first flip-flop when `start` changes inside the aperture was not characterised. The block has not been run with the transistor PFD, inbuf or logic.
