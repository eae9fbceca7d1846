# dactap_inbuf

`dactap_inbuf` is the input receiver. It gates the input clock into two matched outputs: `lin`, which starts the delay line, and `ref`, which feeds the reference side of the phase detector through its own dummy MCBL element. The output `lin` is `ck` AND `en_line`, and `ref` is `ck` AND `en_ref`.

## Design

The clock first passes a shared two-inverter buffer. Each path then has a NAND2 (clock on the upper nmos, enable on the lower one) and an output inverter. Because the buffer is common to both paths, its threshold draws, its offset and its noise move `lin` and `ref` by the same amount, and the two gates see a sharp edge instead of the slow edge at the pin. The two paths are identical device for device and carry equal wire loads, so `lin` and `ref` have the same delay when their loads are equal.

The receiver is sized for random jitter. Its noise reaches tap 16 directly through the shared buffer and the line gate, so it has about four times the fins of the first release (236 against 55) and draws about three times its power. Every device that times an edge is split into repeated instances, so that the threshold draws average:

| Device | Instances | Fins each |
|---|---|---|
| First inverter, nmos / pmos | 6 / 8 | 2 |
| Second inverter, nmos / pmos | 8 / 8 | 2 |
| Clocked NAND nmos | 16 | 1 |
| NAND pmos on the clock | 6 | 2 |
| Output nmos | 8 | 2 |
| Output pmos | 20 | 1 |
| Enable nmos / enable pmos | 1 / 1 | 16 / 8 |

The last row holds for each gate. The clocked nmos and the output pmos set the rising edge of the output, which every tap follows, so they take one-fin instances. The enable devices are single instances, because their gates sit still while the clock runs. The NAND's nmos stack is as wide as the output inverter's load needs to bring the duty cycle to 50% at ss, and the pmos of the first inverter is a third wider than its nmos to centre its threshold on the slow edge of `ck`.

The enables must change only while `ck` is low. The NAND output is then held high and the output low whatever the enable does, so the gating is glitch-free. An output stays low for as long as its enable is low.

## Ports

| Port | Direction | Description |
|---|---|---|
| ck | input | Input clock, 1.6 to 2.4 GHz, full swing. It sees 28 gate fins (12 nmos, 16 pmos). |
| en_line | input | Enables `lin`, active high. It sees 24 gate fins. It must change only while `ck` is low. |
| en_ref | input | Enables `ref`, active high. It sees 24 gate fins. It must change only while `ck` is low. |
| lin | output | `ck` AND `en_line`, sized to drive one doubled MCBL input (32 nmos fins) |
| ref | output | `ck` AND `en_ref`, a copy of the `lin` path |
| vdd | supply | 0.7 V |
| vss | supply | Ground |

The block contains 134 transistors and 8 wire-load capacitors. The node names `ckb`, `ckbuf`, `lin_b`, `lin_s`, `ref_b` and `ref_s` are used by the jitter bench and must not change.

## Testbench

`benches/blocks/inbuf_tb.sp` holds two copies of the block, one clocked at 2.4 GHz and one at 1.6 GHz. Each `ck` comes from a 50% pulse source with 25 ps edges through 75 ohm. Each enable comes through 200 ohm with 20 ps edges and is toggled in the middle of a low phase of `ck`: both enables are low for three cycles, `en_ref` is then raised while `en_line` stays low for three cycles, both are high from cycle 6, and `en_ref` falls again after cycle 11. Each output drives two `dactap_mcbl` elements in parallel in band 0, which is the input of one element of the doubled line, with `vpb` from an ideal 0.12 V and 6 fF on each element output. Run it with:

```
make block-inbuf CORNER=ss
```

Delays are taken from the `ck` pin to the output on the rising edges of cycle 8, at vdd/2. `rise_ps` and `fall_ps` are 10 to 90% times, the worse of the two outputs. `off_ok` is 1 when both outputs stay below 0.1 vdd in every window in which their enable is low, at both frequencies. `power_uw` is the mean supply power of the block alone over four cycles with both outputs running. Figures without a suffix are at 2.4 GHz, and those ending in `_1g6` are at 1.6 GHz.

## Results

The figures come from the transistor schematic on this testbench, one run at each corner (`build/dev/inbuf-tt3`, `build/dev/inbuf-ss3` and `build/dev/inbuf-ff3`).

| Figure | tt | ss | ff |
|---|---|---|---|
| delay_lin_ps | 15.28 | 19.19 | 12.41 |
| delay_ref_ps | 15.28 | 19.19 | 12.41 |
| skew_ps | 0.00 | 0.00 | 0.00 |
| rise_ps | 4.10 | 5.63 | 3.50 |
| fall_ps | 3.24 | 4.23 | 2.64 |
| duty_lin_pct | 50.11 | 50.02 | 50.19 |
| off_ok | 1 | 1 | 1 |
| power_uw | 21.93 | 18.52 | 27.83 |
| delay_lin_1g6_ps | 15.28 | 19.19 | 12.41 |
| skew_1g6_ps | 0.00 | 0.00 | 0.00 |
| duty_lin_1g6_pct | 50.08 | 50.02 | 50.12 |
| power_1g6_uw | 14.62 | 12.45 | 18.56 |

The nominal skew is zero because the paths and their loads are identical. An extra 1 fF on `lin` alone moves it by a few picoseconds (2.6 ps in the first release), so you must keep the loads on `lin` and `ref` equal within about 0.1 fF.

Under threshold draws (20 mV on every device instance, ten seeds, the same loads, 2.4 GHz, a scratch deck at ss), the skew between `lin` and `ref` is 0.09 ps rms and at most 0.17 ps, against 0.35 ps rms and at most 0.70 ps for the first release's receiver on the same loads (`build/dev/inbuf-mc3-ss` and `build/dev/inbuf-mc0-ss`). The duty cycle of `lin` stays within 49.80 to 50.29% over those seeds, against 49.32 to 50.40%.

## Random jitter

The jitter bench kicks `ckb`, `ckbuf`, `lin_b` and `lin` and reads their noise, and counts each through the transfer it sees to tap 16. The shared buffer passes at every frequency. The line gate is corrected by the loop like the elements and passes above the loop's bandwidth, and the reference gate, a copy of it, moves the detector's reference and passes below. The receiver's share of the term `rj_input_path_fs` is printed as `rj_input_receiver_fs`:

| Figure (fs) | tt | ss | ff |
|---|---|---|---|
| rj_input_receiver_fs | 36.6 | 54.7 | 26.3 |
| rj_input_shared_fs | 30.4 | 38.4 | 21.9 |
| rj_input_path_fs, receiver and the four dummy elements | 98.0 | 141.6 | 77.4 |

The figures are from `build/dev/jitter-tt-rxC5`, `build/dev/jitter-ss-rxC4` and `build/dev/jitter-ff-rxC6`, with the line's elements and the V-to-I of the first release. The receiver of the first release gave 130 fs on the same transfers at ss, and 286 fs for the whole term as it was counted then, with every source at every frequency (`build/dev/jitter-ss-rxC0`). The rest of the term comes from the four dummy elements (130.6 fs at ss). With the doubled elements their variance halves, which brings the term to about 107 fs at ss against its 120 fs budget.

## Design notes

- In the first cut the clocked nmos of each NAND was one 3-fin device and the output pmos one 4-fin device. A 20 mV draw on either moved its output by about 0.25 ps. Splitting both into one-fin instances brought the skew sigma from 0.52 to 0.29 ps.
- With equal pmos and nmos in the first inverter and the NAND, the output stayed high 3 ps too long (50.7% at 2.4 GHz). Widening those two pmos devices by one fin brought it to 49.9%.
- Scaled four times with a 12-fin NAND stack, the receiver read 49.67% duty at ss into the doubled load and its noise was led by `lin_b` (`build/dev/inbuf-ss1`, `build/dev/jitter-ss-rxC1`). A 16-fin stack gives 50.02% and took the receiver's jitter at ss from 61.0 to 54.7 fs.
- With the enable nmos split into two-fin instances, the testbench found no operating point at ff (-40 C) while both enables were low. The node between the two off nmos stacks of each gate floats, and eight parallel off instances on it left gmin stepping, true gmin stepping and source stepping all failing (scratch decks in `build/dev/inbuf-opff`). One 16-fin enable nmos converges.

## Not run

The testbench was not run at the crossed corners (slow and cold, fast and hot at low supply). The skew under draws was run at ss only, on a scratch deck, and not in the mismatch bench.
