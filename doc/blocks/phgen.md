# Phase generator (dactap_phgen)

The phase generator builds one sampling phase from two rising edges of the line. A rising edge on `set` raises `ph`, and a rising edge on `rst` lowers it. Falling edges on either input have no effect, so the random difference between an element's rise and fall delays never reaches the duty cycle.

Each input passes an inverter of one nmos and one pmos fin, identical on both sides. A second stage turns that edge into a pulse whose length is set by a slow inverter with 2 fF on its output (about 43 ps at tt, 66 to 72 ps at ss and 25 to 27 ps at ff). The `set` pulse is active low and gates a pmos of 4 fins from vdd to `ph`. The `rst` pulse is active high and gates an nmos of 3 fins from `ph` to vss. A weak keeper of long devices holds `ph` between pulses.

The `set` path has one inversion more than the `rst` path, because its edge must raise `ph`. The `rst` pulse gate (a NOR) is therefore built with single-fin series pmos devices, which slow it by about one inverter delay. Only the two pulse-gated drivers and the keeper touch `ph`, so an input that falls while the other input rises neither loads nor kicks the output.

## Ports

| Port | Direction | Function | Load presented |
|---|---|---|---|
| set | input | Rising edge raises `ph` (tap 2k+2) | 2 gate fins (1 nmos, 1 pmos) |
| rst | input | Rising edge lowers `ph` (tap 2k+10) | 2 gate fins (1 nmos, 1 pmos) |
| ph | output | Phase, full swing | drives a tapbuf input of about 5 fins |
| vdd, vss | supply | | |

The block contains 24 transistors, two 2 fF capacitors (`{2f*cfac}`) and a `cwire` load on each of its 11 internal and output nets.

## Operation

`ph` is undefined after power-up and takes its state at the first input edge. The pulses must end before the opposite input rises, which holds for any edge spacing above about 75 ps at ss. Both inputs can stay high or low for any length of time, because each pulse ends on its own.

## Testbench

The testbench `benches/blocks/phgen_tb.sp` shapes `set` and `rst` with two `dactap_mcbl` elements in band 1 with an ideal `vpb` of 0.12 V. Each element is driven by a pulse source with 20 ps edges through 150 ohm, and `rst` is delayed by half a period. Each tap carries the next element's input (16 nmos fins), a second phase generator input (one nmos and one pmos fin) and `cwire`. `ph` drives a tapbuf input stage (2 nmos and 3 pmos fins) with 3 fF on its output. The deck runs six cases: 2.4 and 1.6 GHz with a 50% input, and each frequency again with the input duty at 40% and 60%. It measures the fourth cycle at vdd/2 crossings. Power is the mean current of the block's own supply over that cycle, times vdd.

Run it with:

```
python3 tools/simrun.py benches/blocks/phgen_tb.sp --dir build/dev/phgen --corner tt --cells dactap_phgen,dactap_mcbl
```

The run takes about 25 s of CPU time. The deck exits with an error when a transient stops early or when a cycle lacks a crossing.

## Results

The figures come from the transistor schematic on this testbench. `duty_shift_pct` is the largest move of the duty when the input duty goes from 50% to 40% or 60%.

| Figure | tt | ss | ff |
|---|---|---|---|
| delay_set_ps_2g4 (ps) | 23.51 | 31.74 | 17.66 |
| delay_rst_ps_2g4 (ps) | 23.58 | 31.97 | 17.69 |
| duty_pct_2g4 (%) | 50.017 | 50.056 | 50.007 |
| delay_set_ps_1g6 (ps) | 23.51 | 31.74 | 17.66 |
| delay_rst_ps_1g6 (ps) | 23.58 | 31.97 | 17.69 |
| duty_pct_1g6 (%) | 50.012 | 50.038 | 50.005 |
| duty_pct_2g4_in40 (%) | 50.015 | 50.054 | 50.005 |
| duty_pct_2g4_in60 (%) | 50.014 | 50.049 | 50.006 |
| duty_shift_pct_2g4 (%) | 0.003 | 0.007 | 0.001 |
| duty_shift_pct_1g6 (%) | 0.002 | 0.003 | 0.001 |
| power_uw (uW, 2.4 GHz) | 10.4 | 9.7 | 11.8 |
| set_rise_ps_2g4 (ps, 10 to 90%) | 38.1 | not printed | not printed |

The targets are a duty of 50 +- 0.5% at both frequencies, set and reset delays matched within 1 ps, a duty shift of at most 0.2% and at most 30 uW at 2.4 GHz. Every figure meets them at all three corners.

Note that the `set` ramp from the band 1 element is 38 ps from 10 to 90% at tt, slower than the 20 to 25 ps expected from the line. A slower ramp is the harder case for the input stage.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| `ph` never rose in the first cut | The window inverter ended the pull-up after about 10 ps, before `ph` crossed, and the keeper pulled it back. | The window nodes got 2 fF each, which stretches the pulse past the crossing. |
| With a 60% input, `rst` left `ph` at 0.3 V | The reset pulse was too short for the load, which included the set stack's internal node through its conducting upper device. | Longer windows, stronger stacks and a weaker keeper (80 nm devices). |
| Duty moved by 0.23 to 0.4% between 40%, 50% and 60% inputs | In the series-stack version an input device next to `ph` stayed on while its input was high, so the other edge had to charge an extra internal node, and the falling input kicked `ph` through that device. | Each side now builds a pulse in a NAND or NOR and drives `ph` with one pulse-gated device, which is off outside its own pulse. |

## Not run

The testbench ran once at each of tt, ss and ff. The ss and ff runs were made before the `set_rise_ps` and `power_uw` lines were added to the deck, so those two figures come from the `power_uw_2g4` line there and the rise time was not printed. No mismatch run, no crossing of corners (slow and cold, fast and hot at low supply) and no run with a 20 ps input ramp was made. The keeper's hold against leakage was not checked for stopped clocks.
