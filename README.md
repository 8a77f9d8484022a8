# SECAF

SECAF is a fourth-order Butterworth low-pass channel filter for one I or Q baseband path of a
narrowband receiver on SKY130. Its corner is 613.5 kHz, and it rejects jammers at 900 kHz and
1.7 MHz ahead of the baseband ADC. Two unity-gain Sallen-Key biquads use MOS source followers in
place of the op-amp: nfet_01v8_lvt followers in isolated p-wells in the first, pfet_01v8_lvt
followers in their own n-wells in the second, each with its body tied to its source. Because the
stages alternate in type, their gate-source drops cancel instead of stacking down the supply. An
nfet buffer drives 2 pF per side. The path is pseudo-differential around a 1.1 V input common
mode, and every capacitor is a 4-bit cap_mim_m3_1 trim bank that a Python trim routine sets once
per process corner.

```
         200 R   +------------+   +------------+   +----------+
 inp o---/\/\----| biquad1    |---| biquad2    |---| buffer   |---o outp   2 pF
 inn o---/\/\----| nfet SF    |---| pfet SF    |---| nfet SF  |---o outn   2 pF
                 +------------+   +------------+   +----------+
                    |  |  vbn         |  |  vbp         |  vbn
   trim[3:0] o------+--)--------------+  |              |
                       |                 |              |
                 +---------------------------------------------+
   iref 10 uA o--| bias: wide-swing cascode mirrors            |
                 +---------------------------------------------+
```

## Results

Every figure below comes from the schematic (transistors, the kit's passives, junction areas and
estimated wire loads), from the run `signoff run signoff/secaf.toml`. Each row is judged after the
trim at its corner. The corners are tt (1.8 V, 27 C), slow (ss, res and cap high, 1.62 V, -40 C)
and fast (ff, res and cap low, 1.98 V, 85 C).

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| -3 dB frequency | 552.15 to 674.85 kHz | 612.1 kHz | 648.8 kHz | slow |
| -3 dB frequency at the ends of supply and temperature | 552.15 to 674.85 kHz | | 584.8 / 651.4 kHz | fast 85 C 1.62 V / slow -40 C 1.98 V |
| -3 dB frequency, 10 mismatch samples | 552.15 to 674.85 kHz | | 611.4 to 612.5 kHz | tt |
| Rejection at 1.7 MHz | at least 30 dB | 36.4 dB | 33.5 dB | slow |
| Rejection at 1.7 MHz, 10 mismatch samples | at least 30 dB | | 36.3 dB | tt |
| Least rejection, 5 to 30 MHz | at least 50 dB | 63.9 dB | 60.3 dB | fast |
| Departure from Butterworth up to 900 kHz | at most 0.5 dB | 0.097 dB | | tt only |
| Output noise, 10 kHz to 2 MHz | at most 160 uV | | 144.9 uV | slow, 85 C |
| IM3 at 100 kHz | at most -55 dBc | -106.9 dBc | -103.0 dBc | fast |
| Selectivity, 100 kHz tone over 1.7 MHz jammer | at least 30 dB | 36.4 dB | 33.5 dB | slow |
| Step overshoot | at most 16 % | 10.8 % | 10.8 % | tt |
| Start-up after a 10 us supply ramp | at most 50 us | 7.2 us | 8.0 us | slow |
| Supply power | at most 0.9 mW | 0.823 mW | | tt only |
| Untrimmed -3 dB frequency (reported) | | 612.1 kHz | 500.0 / 771.6 kHz | slow / fast |
| Untrimmed spread over mismatch, sigma/mean (reported) | | 0.055 % | | tt |
| Noise stretch | at most 120 uV | | 144.9 uV (missed) | slow, 85 C |
| IM3 stretch | at most -65 dBc | | -103.0 dBc | fast |
| Model against transistors at 1.7 MHz | at most 1.5 dB | | not built | |

The trim picks code 6 at tt (residual -0.23 %), code 1 at slow (+2.07 %) and code 13 at fast
(-0.83 %). Note that res_high_po carries no voltage coefficient in the kit, so the IM3 figure holds
the followers' distortion alone. Rows that are not met, and parts not yet built, are listed in
`signoff/pending`.

![Trimmed response at tt against Butterworth](doc/response_tt.png)

The plot is drawn by `doc/plot_response.py` from the run `signoff sim signoff/secaf.toml ac --corner tt`.

### Operating point

Node levels and gate-source drops are printed by the ac bench, from the run
`signoff run signoff/secaf.toml` (schematic). The input common mode is 1.1 V.

| Quantity | tt | slow | fast |
|---|---|---|---|
| out1 (biquad1 output, X2, Y2) | 0.593 V | 0.524 V | 0.654 V |
| out2 (biquad2 output) | 1.092 V | 1.228 V | 0.968 V |
| outp, outn | 0.597 V | 0.660 V | 0.539 V |
| Vgs of the biquad1 nfet follower (65 uA) | 0.507 V | 0.576 V | 0.446 V |
| Vsg of the biquad2 pfet follower (100 uA) | 0.498 V | 0.704 V | 0.314 V |
| Vgs of the buffer nfet follower (40 uA) | 0.495 V | 0.568 V | 0.429 V |
| vbn | 0.630 V | 0.688 V | 0.581 V |
| vbp | 0.691 V | 0.398 V | 0.973 V |

## Blocks

| Cell | File | Contents | Design current |
|---|---|---|---|
| secaf_bias | netlist/secaf_bias.sp | 10 uA reference into wide-swing cascode nfet and pfet mirrors, vbn and vbp with decoupling | 30 uA (reference, vbp branch, two 5 uA cascode biases) |
| secaf_biquad1 | netlist/secaf_biquad1.sp | Sallen-Key sections P and N, nfet_01v8_lvt followers (W 100 um, L 0.5 um), nfet_01v8 sinks, res_high_po R1 and R2 of 36 kOhm | 65 uA a side |
| secaf_biquad2 | netlist/secaf_biquad2.sp | Sallen-Key sections P and N, pfet_01v8_lvt followers (W 1000 um, L 1.5 um), pfet_01v8 sources | 100 uA a side |
| secaf_buffer | netlist/secaf_buffer.sp | nfet_01v8_lvt followers into 2 pF, nfet_01v8 sinks | 40 uA a side |
| secaf_trim_bank_c1q1, _c2q1, _c1q2, _c2q2 | netlist/secaf_trim_bank.sp | Cfix of 0.72 C and binary units of 0.047 C, switched by nfet_01v8 | none |
| secaf (top) | netlist/secaf.sp | the channel, with the estimated wire loads of biquad2 in netlist/secaf_biquad2_wires.sp | |

The trim banks are generated by `netlist/gen_trim_banks.py` (`make banks`) from its table of
nominal values: C1 and C2 are 4.549 and 5.631 pF in biquad1, 20.795 and 2.294 pF in biquad2. These
values were set by fitting the transistor channel at code 6 to the Butterworth response, with the
-90 degree point of biquad2 held at 613.5 kHz (see doc/design_notes.rst).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| inp, inn | input | 1.1 V common mode | differential input, 200 ohm source per side |
| outp, outn | output | 0.54 to 0.66 V common mode | differential output, 2 pF load per side |
| iref | input | about 0.6 V | 10 uA reference current into the pin |
| t0 to t3 | input | 0 or vdd | trim code, static, shared by all eight banks |
| vdd | supply | 1.62 to 1.98 V | supply, deep n-wells tie here |
| vss | supply | 0 V | ground and substrate |

## Trim

`secaf/trim.py` runs the channel's .ac at 27 C and 1.8 V at the process of the run, over the 16
codes in one ngspice process, and picks the code whose -3 dB frequency lies nearest 613.5 kHz.
Every command bench (ac, noise, im3, selectivity, step) calls it first and then applies the code
at the temperature and supply of its own point, on the same circuit text and seed, so a mismatch
sample is trimmed on itself. Each prints trim_code and trim_residual_pct beside its figures.

## Use

The project needs `signoff`, the project's sign-off command, which is installed on the machine
image together with ngspice 45 and the sky130A PDK under `$PDK_ROOT`. Python 3 with numpy, scipy
and pytest is installed by `.ci/run`.

    make          # trims and runs every bench at tt through signoff sim, and prints the figures
    make test     # pytest, then signoff run on each configuration in signoff/, then signoff/pending

Only a last line of SIGNOFF PASS is signed off. The channel now ends in SIGNOFF OPEN, because the
items in `signoff/pending` are not built or not met yet. A single bench at a single corner runs as
`signoff sim signoff/secaf.toml ac --corner tt`.
