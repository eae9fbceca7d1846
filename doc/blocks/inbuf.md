# dactap_inbuf

`dactap_inbuf` is the input receiver. It gates the input clock into two matched outputs: `lin`, which starts the delay line, and `ref`, which feeds the reference side of the phase detector through its own dummy MCBL element. The output `lin` is `ck` AND `en_line`, and `ref` is `ck` AND `en_ref`.

## Design

The clock first passes a shared two-inverter buffer. Each path then has a NAND2 (clock on the upper nmos, enable on the lower one) and an output inverter. Because the buffer is common to both paths, its threshold draws and its offset move `lin` and `ref` by the same amount, and the two gates see a sharp edge instead of the slow edge at the pin. The two paths are identical device for device and carry equal wire loads, so `lin` and `ref` have the same delay when their loads are equal.

The devices that set the rising edge of an output (the clocked nmos of the NAND and the output pmos) are split into one-fin instances, so that their threshold draws average. The pmos of the first inverter is one fin wider than its nmos to centre its threshold on the slow edge of `ck`, and the NAND pull-up is widened to balance rise and fall. Both changes keep the output duty cycle at 50%.

The enables must change only while `ck` is low. The NAND output is then held high and the output low whatever the enable does, so the gating is glitch-free. An output stays low for as long as its enable is low.

## Ports

| Port | Direction | Description |
|---|---|---|
| ck | input | Input clock, 1.6 to 2.4 GHz, full swing. It sees 7 gate fins (3 nmos, 4 pmos). |
| en_line | input | Enables `lin`, active high. It sees 5 gate fins. It must change only while `ck` is low. |
| en_ref | input | Enables `ref`, active high. It sees 5 gate fins. It must change only while `ck` is low. |
| lin | output | `ck` AND `en_line`, sized to drive one MCBL input (16 nmos fins) |
| ref | output | `ck` AND `en_ref`, a copy of the `lin` path |
| vdd | supply | 0.7 V |
| vss | supply | Ground |

The block contains 28 transistors and 8 wire-load capacitors.

## Testbench

`benches/blocks/inbuf_tb.sp` holds two copies of the block, one clocked at 2.4 GHz and one at 1.6 GHz. Each `ck` comes from a 50% pulse source with 25 ps edges through 75 ohm. Each enable comes through 200 ohm with 20 ps edges and is toggled in the middle of a low phase of `ck`: both enables are low for three cycles, `en_ref` is then raised while `en_line` stays low for three cycles, both are high from cycle 6, and `en_ref` falls again after cycle 11. Each output drives one `dactap_mcbl` element in band 0 with `vpb` from an ideal 0.12 V and 6 fF on the element output. Run it with:

```
python3 tools/simrun.py benches/blocks/inbuf_tb.sp --dir build/dev/inbuf --corner tt --cells dactap_inbuf,dactap_mcbl
```

Delays are taken from the `ck` pin to the output on the rising edges of cycle 8, at vdd/2. `rise_ps` and `fall_ps` are 10 to 90% times, the worse of the two outputs. `off_ok` is 1 when both outputs stay below 0.1 vdd in every window in which their enable is low, at both frequencies. `power_uw` is the mean supply power of the block alone over four cycles with both outputs running. Figures without a suffix are at 2.4 GHz, and those ending in `_1g6` are at 1.6 GHz.

## Results

The figures come from the transistor schematic on this testbench, one run at each corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| delay_lin_ps | 18.98 | 24.18 | 15.27 |
| delay_ref_ps | 18.98 | 24.18 | 15.27 |
| skew_ps | 0.00 | 0.00 | 0.00 |
| rise_ps | 7.52 | 10.15 | 6.14 |
| fall_ps | 5.08 | 6.71 | 4.18 |
| duty_lin_pct | 49.89 | 49.72 | 50.01 |
| off_ok | 1 | 1 | 1 |
| power_uw | 7.20 | 6.07 | 9.06 |
| delay_lin_1g6_ps | 18.98 | 24.18 | 15.27 |
| skew_1g6_ps | 0.00 | 0.00 | 0.00 |
| duty_lin_1g6_pct | 49.92 | 49.81 | 50.00 |
| power_1g6_uw | 4.80 | 4.07 | 6.03 |

The nominal skew is zero because the paths and their loads are identical. Two further figures were taken at tt from scratch decks, not from the testbench:

- A 20 mV threshold shift on each device in turn, summed in squares, gives 0.29 ps sigma of skew. The shared buffer devices move both outputs together and do not count.
- An extra 1 fF on `lin` alone gives 2.6 ps of skew. You must keep the loads on `lin` and `ref` equal within about 0.1 fF to hold the skew within 0.3 ps.

The outputs overshoot the rails by about 25 mV from the Miller coupling of the MCBL input.

## Design notes

- In the first cut the clocked nmos of each NAND was one 3-fin device and the output pmos one 4-fin device. A 20 mV draw on either moved its output by about 0.25 ps, and the skew sigma came to 0.52 ps. Splitting both into one-fin instances brought it to 0.29 ps.
- With equal pmos and nmos in the first inverter and the NAND, the output stayed high 3 ps too long (50.7% at 2.4 GHz). Widening those two pmos devices by one fin brought it to 49.9%.

## Not run

The testbench was not run at the crossed corners (slow and cold, fast and hot at low supply) or under a seeded mismatch run. The skew sigma above is a linear estimate from single-device shifts at tt only. Noise and jitter were not simulated.
