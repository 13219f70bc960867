# P1dB with the p-well to deep n-well junction

Magic extracts the junction between each floating p-well island and its deep n-well as a linear capacitance, so the signed-off P1dB cannot show the body clamping against NW. The concern was that with the junction the three-stack switch reaches about 17 dBm at ff, 125 C, and falls to about 15 dBm or below at ss, 1.62 V, 125 C. We ran the P1dB bench on the extracted arm with and without the kit's junction diodes to settle it.

In these runs the junction costs 0.5 to 0.8 dB of P1dB, and the switch compresses by 1 dB only above 21 dBm at both points. No body came within 0.8 V of its deep n-well at 15 dBm, so the clamp the concern rests on did not appear up to 22 dBm.

## Bench

The bench (`design/junction/sp4t_p1db_throw1.sp`) builds the whole switch from eight instances of the extracted `switch_stack_big` (three nfet_01v8 of 10 x 32 um, L 0.15, 25 kohm res_xhigh_po gate, body and drain-source resistors). Throw 1 is selected.

| arm | D | S | G | B |
|---|---|---|---|---|
| series 1 | RFC | RF1 | vdd | 0 |
| shunt 1 | RF1 | 0 | 0 | 0 |
| series 2 to 4 | RFC | RFk | 0 | 0 |
| shunt 2 to 4 | RFk | 0 | vdd | 0 |

RFC is driven from a 50 ohm sine source at 1.9 GHz and RF1 to RF4 each end in 50 ohm. Every VSS terminal is ground. Input power is the available power A^2/(8 x 50), and gain is 20 log10(2 |V(RF1, f0)| / A), with V(RF1, f0) from a single-bin DFT in the control block over the last 20 cycles, resampled at 40 points a cycle. ngspice `fourier` of the last cycle is printed in each log as a check and agrees with the DFT within 0.004 dB.

Each arm's NW is fed from vdd through its own kit res_xhigh_po of 0.35 x 3.435 um, the geometry of the arm's gate and body resistors. It simulates as 25.0 kohm at 125 C at both corners. With the junction the NW node carries about 0.67 pF (0.35 pF without), which is 125 ohm at 1.9 GHz, so the 25 kohm feed is some 200 times larger and NW follows the islands at RF. Its time constant (17 ns with the junction) stays under the body's, so it does not lengthen the settling, and the deep n-well's leakage of about 10 nA an arm at 125 C drops only 0.25 mV across it.

### Junction copy

The junction copy is made by `run.sh` from `build/extracted/switch_stack_big.spice`. Magic places each island's well capacitance as four capacitors of about 12.5 fF from four nodes of the island net to four nodes of NW, and the deep n-well's as four of 47.6 fF to VSS. Each of those 16 capacitors is replaced by a kit diode of a quarter of the area and perimeter, so the junction capacitance is not counted twice.

| diode | model | anode to cathode | area, perimeter of each | whole junction |
|---|---|---|---|---|
| p-well island | pw2dn | body node to NW node, 4 an island | 97.5 um2, 29 um | 390 um2, 116 um |
| deep n-well | ps2dn | VSS to NW node, 4 an arm | 354.3 um2, 39.7 um | 1417 um2 (27.1 x 52.3 um), 158.8 um |

The model's cj and cjsw are per um2 and per um. The kit diode has rs = 900e-12 ohm for 1 um2, which stalls the ngspice transient. The bench with the kit diodes reached 0.11 ns in 10 minutes, and a single pw2dn behind 1 kohm stops at once with "timestep too small". `run.sh` therefore copies the two kit subcircuits with rs set to 0 and every other line unchanged, and an operating point check gives the same current and capacitance as the kit's own diodes. Note that the kit's junction capacitance is much larger than Magic's: at 1.62 V reverse, ss, 125 C, an island has 154 fF against Magic's 50 fF. That is why the small-signal gain drops by 0.13 dB at ss when the junction is added.

### Settling

The bias time constants are the AC poles of each network of one arm with D and S grounded (`arm_tau.sp`). The body of an off device is the slowest.

| network, 125 C | ss without junction | ss with junction | ff with junction |
|---|---|---|---|
| gate, off arm | 7.8 ns | 7.8 ns | 8.1 ns |
| body, off arm | 15.1 ns | 18.3 ns | 14.1 ns |
| body, on arm | 13.7 ns | 16.5 ns | 12.7 ns |
| NW through 25 kohm | 8.7 ns | 16.8 ns | 11.0 ns |

Every level is its own transient from the operating point, 95 ns long (5.2 times 18.3 ns), with the time step held at 1/40 of a cycle. Each level's gain over its last 20 cycles is compared with the same window ending 36.6 ns (two time constants) earlier. The largest difference over every run was 0.003 dB, so every level is accepted.

## Results

Throw 1, 1.9 GHz, vdd 1.62 V, 125 C. P1dB is interpolated between the two levels around the 1 dB point, and the small-signal reference is the 0 dBm level.

| corner | junction | small-signal gain | gain at 15 dBm | P1dB |
|---|---|---|---|---|
| ss | without | -1.910 dB | -1.949 dB | 23.2 dBm |
| ss | with | -2.044 dB | -2.095 dB | 22.3 dBm |
| ff | without | -1.801 dB | -1.869 dB | 21.7 dBm |
| ff | with | -1.837 dB | -1.920 dB | 21.2 dBm |

Gain against level at ss:

| level | without junction | with junction |
|---|---|---|
| 0 dBm | -1.910 dB | -2.044 dB |
| 12 dBm | -1.931 dB | -2.071 dB |
| 14 dBm | -1.940 dB | -2.079 dB |
| 15 dBm | -1.949 dB | -2.095 dB |
| 16 dBm | -1.965 dB | -2.129 dB |
| 17 dBm | -1.997 dB | -2.189 dB |
| 18 dBm | -2.052 dB | -2.273 dB |
| 20 dBm | -2.243 dB | -2.523 dB |
| 22 dBm | -2.606 dB | -2.956 dB |
| 23 dBm | -2.862 dB | -3.223 dB |
| 24 dBm | -3.171 dB | -3.556 dB |

Gain against level at ff, 1.62 V:

| level | without junction | with junction |
|---|---|---|
| 0 dBm | -1.801 dB | -1.837 dB |
| 15 dBm | -1.869 dB | -1.920 dB |
| 16 dBm | -1.917 dB | -1.978 dB |
| 18 dBm | -2.079 dB | -2.172 dB |
| 20 dBm | -2.381 dB | -2.527 dB |
| 21 dBm | -2.602 dB | -2.775 dB |
| 22 dBm | -2.872 dB | -3.057 dB |

The highest body above NW is taken at each island's transistor bulk node against its own arm's NW port, as the largest value over the last 20 cycles and over all 24 islands. A negative value means that every body stays below NW.

| level | ss without | ss with | ff without | ff with |
|---|---|---|---|---|
| 15 dBm | -0.49 V | -0.88 V | -0.52 V | -0.92 V |
| 20 dBm | +0.32 V | -0.43 V | +0.23 V | -0.49 V |
| 22 dBm | +0.73 V | -0.18 V | +0.57 V | -0.29 V |
| 24 dBm | +1.15 V | -0.09 V | | |

With the junction, NW follows the islands and the bodies stay below it through 22 dBm, so the extra compression there comes from the junction's larger, voltage-dependent capacitance and not from a clamp. At ss the mean of NW rose to 1.67 V at 23 dBm and 1.78 V at 24 dBm, against 1.61 V at 22 dBm, which shows that a junction starts to conduct near the 1 dB point somewhere along the island net. Without the junction nothing bounds the body, which rises 1.15 V above NW at 24 dBm.

For the R7 test at ff, 125 C, 1.62 V, the two P1dB figures differ by 0.5 dB, within the 1 dB allowed, and at 15 dBm no body rises within 0.9 V of NW, against the 0.3 V allowed above it.

## For the switch's p1db row

signoff simulates the extracted netlist, in which the junction is a linear capacitance, so its P1dB is 0.5 to 0.8 dB higher than these runs give with the junction. The switch's p1db row therefore stays pending as a `tool:` row. Once the switch is drawn, this bench runs on its own extracted netlist with the kit's junction at every island, at all nine corner and temperature points (ss at 1.62 V included), and each point is held to 15 dBm. That run stands in for the missing junction until signoff can model it.

## What the runs leave out

- Only throw 1 at 1.9 GHz was run. The other throws and the band edges were not.
- The arms are all the `big` primitive, not the sized series and shunt arms of the switch layout, and no wiring between arms is modelled. The small-signal loss of this bench at ss (1.91 dB without the junction) is above the plan's 1.3 dB estimate, which we did not chase here.
- `.lib ... ss` and `.lib ... ff` use the typical resistor and capacitor models, so the high R and C of signoff's ss corner are not included.
- The vertical p-well, deep n-well, substrate PNP is not modelled. Only the two kit diodes are.
- The kit diodes' rs is set to zero, as described above.
- The body peak is read at the transistor bulk node of each island and not at the four island nodes that carry the diodes, which sit a few hundred ohm to a few kohm away along the p-well.
- The NW feed is a kit resistor in the bench, not part of the extracted cell.

## How to run

The runs write only under `/tmp/junction_runs`. `run.sh` builds the junction copy every call and runs up to three levels at once, one ngspice thread each.

```
cd design/junction
./run.sh ss plain
./run.sh ss junction
./run.sh ff junction
./run.sh ss junction 0 12 14 15 16 17 18 20 22 23 24
./run.sh ss plain 0 12 14 15 16 17 18 20 22 23 24
./run.sh ff junction 0 15 16 18 20 21 22
./run.sh ff plain 0 15 16 18 20 21 22
./p1db.sh ss junction
```

The first three calls print the time constants. For these results the same (corner, netlist, level) calls were queued one level at a time through `xargs -P3`, so never more than three ran at once. Each level took 140 to 260 s of CPU.
