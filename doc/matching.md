# Matching of the pair and the mirror

The modulator's OTA input stage and its comparator take their offset from `matched_pair`, and its bias currents from `current_mirror`. Both primitives draw their devices in rows of fingers with shared diffusion. In a pair, the strips between fingers of different devices are the common source, and each drain strip serves two fingers of one device. The pair is interleaved ABBA in one row, or ABBA over BAAB in two rows (order `cc`), which puts both devices on one centroid in x and y. The mirror's input fingers sit in the middle of its row with the output fingers split on both sides. Each row ends in a dummy finger on a diffusion of its own, a difftap.3 gap from the row, with its gate, source and drain on S. The dummies keep the poly pattern at the row ends but do not continue the diffusion, so the outer fingers see a diffusion edge 0.28 um from their gate that the inner fingers do not. The kit's models take no length-of-diffusion stress parameter from Magic's extraction, so that difference does not show in simulation.

## Results

`signoff run signoff/primitives.toml` runs the two benches as 30 fixed-seed mismatch samples at tt (1.8 V, 27 C) on the extracted `matched_pair_big` and `current_mirror_big`. The sigma is a stretch row and gates nothing. `signoff sim signoff/primitives.toml pair --samples 300` (and `mirror`) ran the same benches with 300 samples once, outside CI.

| row | cell | bias | 30 samples (CI) | 300 samples | estimate below |
|---|---|---|---|---|---|
| pair_offset_sigma | matched_pair_big: nfet, 2 x 8 fingers of 5 / 0.5 um, order cc | 100 uA tail, drains at 2/3 of the supply, gates at half | 1.277 mV | 1.152 mV | 1.23 mV |
| mirror_error_sigma | current_mirror_big: nfet, 1:4, units of 2 fingers of 2 / 1 um | 20 uA in, OUT held at V(IN) | 2.512 % | 2.070 % | 2.10 % |

The sigma of 30 samples is itself uncertain by about 13%, which covers the difference between the 30- and 300-sample figures of the mirror.

`vos_mv` is the voltage of G1 over G2 that balances the two drain currents. A copy of the bench with 5 mV in series with G1 moves it by -5.00 mV, with and without mismatch (test `pair_offset_sense_*`). `ratio_err_pct` is 100 x (Iout / (4 x Iin) - 1). With no mismatch it is 0.000% at tt, and the bench also prints it with OUT held at a third and two thirds of the supply (-1.77% and +3.05% at tt). A mirror with its diode on the output instead of the input gives the same figure at OUT = V(IN), because OUT is held there, and shows only at the fixed output voltages (-93% and +737%). Test `mirror_ratio_wrong_diode` holds the bench to that.

## Estimate from the kit's mismatch parameters

In `libs.tech/combined/continuous/models_fet.spice`, the subcircuit `sky130_fd_pr__nfet_01v8` draws its threshold shift as

    swx_vth = ... + sw_mm_vth0_sky130_fd_pr__nfet_01v8 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)
    delvto  = swx_vth * (0.008*8/l + 0.992) * (0.035*7/w + 0.965) * (0.001*56/(w*l) + 0.999)

with `sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03` (V um, in `continuous/models_global.spice`) and l, w in um. No other parameter of the nfet_01v8 carries mismatch, so a pair's offset is its threshold difference. Magic extracts every finger as an instance of its own, so each finger draws its own sample and a device of F fingers averages them.

For the pair, one finger of 5 x 0.5 um has 3.356 / sqrt(2.5) = 2.12 mV, times the geometry factor 1.120 x 1.014 x 1.021 = 1.160, so 2.46 mV. Eight fingers give 0.871 mV a device, and the difference of two devices sqrt(2) x 0.871 = 1.23 mV.

For the mirror, one finger of 2 x 1 um has 3.356 / sqrt(2) = 2.37 mV, times 1.056 x 1.088 x 1.027 = 1.179, so 2.80 mV. The input's two fingers give 1.98 mV and the output's eight 0.99 mV, 2.21 mV together. At the bench's 20 uA the input device's gm/Id is 9.50 /V (`design/matching/gm_over_id.sp`: ngspice, tt, 27 C, the input current raised by 1% on the emitted netlist), so the output current varies by 9.50 x 2.21 mV = 2.10%.

Both estimates lie within 7% of the 300-sample figures.

## A trap for schematic Monte Carlo

The emitted netlists carry each device as one instance with `m` equal to its finger count. The kit's subcircuit draws one sample per instance and `m` copies it, so a device of F fingers then varies as one finger, sqrt(F) times too much. Forty seeds of the pair bench on the emitted `matched_pair_big` netlist (ngspice, `tt_mm`, `.option seed`) gave 4.2 mV against 1.15 mV on the extracted one. Every figure here comes from the extracted netlists, which have one instance a finger. A schematic of the modulator that is run with mismatch must have the same.

## MiM array

The modulator's capacitors come from `mim_array`: equal square cap_mim_m3_1 units in groups, placed point-symmetric about the middle of the array inside a ring of dummies, so that every group's centroid is the array's middle (`make centroid-check` measures it on every built array: 0.000 pitch off for every group of the three sets). The unit's bottom plate is its met3, and the top plate its capm, contacted to met4.

The kit's model (`sky130_fd_pr__cap_mim_m3_1` in `libs.tech/combined/continuous/models_capacitors.spice`) gives a unit of w x l um

    C = sw_cap_mim_ca * (w + sw_cap_mim_dw) * (l + sw_cap_mim_dw)

with `sw_cap_mim_ca` = 2e-15 F/um2 and `sw_cap_mim_dw` = 0.15 um at the nominal corner (`continuous/parameters_cap_nom.spice`; 2.23e-15 and 0.245 um at the high corner, 1.78e-15 and 0.055 um at the low one). The `dw` term is the model's perimeter capacitance.

For the 4 um unit of `mim_array_mid` that is 32.000 fF of area and 2.400 fF of edges, 34.445 fF in all. `tclsh design/matching/mim_unit.tcl` extracts the array with `signoff extract` (parasitics "c") and drives group A's top plate at 1 MHz in ngspice at tt. It measured 36.125 fF between TOP_A and BOT_A, of which 1.680 fF is the extracted wiring between the two nets and 34.445 fF the device, equal to the hand value. Without the perimeter term the hand value would be 7% low, and the measured device part would not match it.

`benches/mim_ratio.sp` measures each group of the extracted `mim_array_big` (5 um units, A 1, B 2, C 4) the same way, at each corner, in every `signoff run`:

| corner | C of A (fF) | B / A | C / A | worst departure from 2 and 4 |
|---|---|---|---|---|
| tt | 55.698 | 1.99418 | 3.98992 | 0.291% |
| ss (cap high) | 64.000 | 1.99494 | 3.99122 | 0.253% |
| ff (cap low) | 48.138 | 1.99327 | 3.98833 | 0.337% |

The extracted wiring adds 2.653 fF between A's plates, and 4.982 and 10.051 fF between those of B and C, or 2.49 and 2.51 fF a unit. Group A's single unit takes 0.16 fF more than a unit of the others, which sets the ratio error. Its source in the drawing was not traced. The units are equal, so the model's corner moves every group alike and the ratios change by under 0.1% across the corners.

The same extraction shows what the routing costs elsewhere. Every channel carries every net's line, 0.4 um apart, so neighbouring lines couple along the whole array: 13.4 fF between BOT_A and BOT_B, 14.2 fF between BOT_B and BOT_C, 13.0 fF between TOP_B and TOP_C, and 36 fF from DUMMY to the substrate. None of it lies between a group's own plates, but a circuit that switches one group's plates while another's are quiet will see it.
