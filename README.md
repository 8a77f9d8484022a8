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
         200 R   +------------+   +------------+   +------------+
 inp o---/\/\----| biquad1    |---| biquad2    |---| buffer     |---o outp   2 pF
 inn o---/\/\----| nfet SF    |---| pfet SF    |---| nfet SF    |---o outn   2 pF
                 +------------+   +------------+   +------------+
                    |  |  |          |  |  |          |      |
   trim[3:0] o------+--)--)----------+  |  |          |      |
        wide o---------+--)-------------+  |          |      |
                          | vbn            | vbp      | vbn  |
                 +----------------------------------------+  |
   iref 10 uA o--| bias: wide-swing cascode mirrors,      |  |
                 |       power-down switches              |  |
                 +----------------------------------------+  |
                    |                                        |
       en o---------+----------------------------------------+
```

## Results

The figures below come from the channel with every block drawn and extracted (capacitance only,
by Magic through `signoff`), from the runs `signoff run signoff/secaf.toml`,
`signoff run signoff/secaf_datasheet.toml` and `signoff run signoff/secaf_large_signal.toml`. Each
row is judged after the trim at its corner. The corners are tt (1.8 V, 27 C), slow (ss, res and
cap high, 1.62 V, -40 C) and fast (ff, res and cap low, 1.98 V, 85 C), and the large-signal
configuration adds sf_cold_low (sf, -40 C, 1.62 V) and fs_hot_low (fs, 85 C, 1.62 V). Every row
with its limit and margin is in the datasheet's Electrical characteristics.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| -3 dB frequency | 552.15 to 674.85 kHz | 608.1 kHz | 585.2 / 639.8 kHz | fast / slow |
| -3 dB frequency at the ends of supply and temperature | 552.15 to 674.85 kHz |  | 581.7 / 644.4 kHz | fast, 85 C, 1.62 V / slow, -40 C, 1.98 V |
| Rejection at 1.7 MHz | at least 30 dB | 35.5 dB | 33.6 dB | slow |
| Least rejection, 5 to 30 MHz | at least 50 dB (55 dB margin row) | 66.1 dB | 62.9 dB | fast |
| Departure from Butterworth up to 900 kHz | at most 0.5 dB | 0.171 dB |  | tt only |
| Output noise, 10 kHz to 2 MHz | at most 160 uV (120 uV stretch and margin rows) | 113.3 uV | 119.9 uV | slow, 85 C |
| IM3 at 100 kHz | at most -55 dBc | -107.8 dBc | -106.4 dBc | fast |
| Step overshoot | at most 16 % | 10.1 % | 10.3 % | fast |
| Start-up | at most 50 us | 7.4 us | 7.9 us | slow |
| Supply power, reference included | at most 0.9 mW (0.855 mW margin row) | 0.846 mW |  | tt only |
| THD of a 0.6 V peak differential 100 kHz tone | at most 1 % | 0.065 % | 0.830 % | fs_hot_low |
| Full scale, 1 % THD at 100 kHz (reported) |  | 0.899 V | 0.801 V | slow |
| IM3 with jammers of 1.0 V peak differential each | at most -55 dBc | -70.4 dBc | -66.0 dBc | fs_hot_low |
| Least level of an off trim unit's free plate, same runs | at least -0.1 V | 0.199 V | 0.134 V | slow |
| Wide mode: -3 dB frequency | 1104.3 to 1349.7 kHz | 1209 kHz | 1162 / 1272 kHz | fast / slow |
| Wide mode: rejection at 3.4 MHz | at least 30 dB | 33.5 dB | 32.8 dB | slow |
| Wide mode: least rejection, 10 to 60 MHz | at least 50 dB | 53.1 dB | 51.8 dB | fast |
| Wide mode: departure from Butterworth at 1227 kHz | at most 0.5 dB | 0.489 dB |  | tt only |
| Wide mode: output noise, 10 kHz to 4 MHz | at most 226 uV |  | 127.0 uV | slow, 85 C |
| Current into vdd with `en` low | at most 1 uA | 0.69 nA | 3.41 nA | fast |
| Wake from the rising edge of `en` | at most 50 us | 5.1 us | 5.9 us | slow |
| Model less transistors in the wide mode at 3.4 MHz | within 1.5 dB | -1.42 dB | -1.42 dB | tt |
| Differential output offset, 20 mismatch samples, 3 sigma (reported) |  |  | -6.37 mV / 6.36 mV | tt, code 6 |
| Gain and phase spread at 600 kHz, 20 samples, sigma (reported) |  |  | 0.0382 dB, 0.122 degrees | tt, code 6 |

The trim picks code 6, 1 and 13 at tt, slow and fast, and the wide mode runs on the same code. The
output noise holds the stretch row and the margin row noise_low (120 uV) by 0.1 uV at slow, 85 C,
and misses it by 0.17 uV at ff with res and cap high, 85 C, 1.62 V, a crossing that CI does not
run (120.17 uV, `signoff sim crossings/secaf_crossings.toml noise --corner ff_rchigh_hot`); that
miss stands in `signoff/pending` with the three attempts made at a wider margin. The figure of
merit P/(4·fc·DR) at tt is 1.11e-17 J (doc/merit.rst). The IM3 figure covers the followers and the
trim switches; the p-well capacitance that Magic extracts is linear, and so is the res_high_po
card that ngspice simulates. With jammers of 1.0 V peak differential each the large-jammer product
came from lvt ties whose gate sits at vdd and which conducted once x rose to the supply on the
jammers' peaks, not from the sinks. biquad1's own narrow-mode ties are now W 0.42 um, L 2 um and
the banks' unit ties W 0.42 um, L 1 um (Design notes, "Large-jammer product at fs, 85 C, 1.62 V").
Over the twelve crossings that CI does not run (`make crossings`,
[doc/crossings.rst](doc/crossings.rst)) every row of the specification holds; the full scale is at
least 0.623 V peak differential (fs, 85 C, 1.62 V) and the wide mode's least rejection from 10 to
60 MHz 50.6 dB (ss with res and cap low, -40 C). The jammer record over the crossings (`make
jammer-record`, [doc/jammer_record.rst](doc/jammer_record.rst)) was run again on this design, and
the large-signal configuration holds its rows at the two crossings where they are worst. Two items stand in `signoff/pending`: the noise row at that crossing, and a 'tool:'
row that states the part of the MIM plate capacitance that Magic still counts although it is
screened.

The reference manual is [doc/datasheet.rst](doc/datasheet.rst): ports, DC levels over process and
temperature, every row with its margin, the signal range, the poles and zeros of each section,
the trim procedure, the model, integration notes and the change history.

Every drawn block and the top cell are signed off on their own by `signoff run
signoff/CELL.toml`, each ending in SIGNOFF PASS: Magic's and KLayout's DRC, LVS, extraction, one
row that the cell's own layout can move and the trim cannot, and a planted layout fault that LVS
catches. A leaf's bench builds the trimmed channel around that leaf extracted, with the other
blocks as schematics without their wiring, so its trim codes can differ from the channel's by a code or two.

| Configuration | Row | Limit | tt | slow | fast | Codes | Layout fault |
|---|---|---|---|---|---|---|---|
| secaf_biquad1 | biquad1_q, fitted Q of out1 over the input | 0.426 to 0.471 | 0.4514 | 0.4499 | 0.4521 | - | one follower's deep n-well left out (outp shorted to the substrate) |
| secaf_biquad2 | biquad2_f0, -90 degree point of out2/out1 | 552.15 to 674.85 kHz | 636.6 kHz | 624.8 kHz | 624.9 kHz | - | one trim switch's gate left off its bit line |
| secaf_buffer | buffer_gain, outp over out2 at 100 kHz into 2 pF | at least 0.95 | 0.9846 | 0.9846 | 0.9843 | - | the n-well strip between the followers left out (outp shorted to outn) |
| secaf_bias | bias_startup, the channel's start-up from its references | at most 50 us | 7.49 us | 6.95 us | 7.49 us | - | the vbp feed with its gate on iref |
| secaf_top | top_rej_stop, least rejection 5 to 30 MHz, whole extracted channel | at least 50 dB | 66.05 dB | 69.62 dB | 62.93 dB | - | the via from biquad2's wide line to its trunk left out |

![Trimmed response at tt against Butterworth](doc/response_tt.png)

![Trimmed response at tt with wide high against Butterworth at 1227 kHz](doc/response_wide_tt.png)

The plots are drawn by `doc/plot_response.py` from the runs `signoff run signoff/secaf.toml` and
`signoff run signoff/secaf_datasheet.toml` (every block extracted).

The process, supply and temperature crossings that CI does not run (sf and fs at both ends of
temperature and supply, ss with res and cap low and ff with res and cap high) are in
[doc/crossings.rst](doc/crossings.rst), from `make crossings`, with every block extracted.

### Operating point and sections

The DC levels at every process, supply and temperature end, the least room of each sink and source,
and each section's fitted poles, floor and notch in both modes are generated from the same runs into
the datasheet's tables ([doc/levels.rst](doc/levels.rst) and [doc/sections.rst](doc/sections.rst),
`make plots`). The input common mode is 1.1 V.

## Blocks

| Cell | File | Contents | Design current |
|---|---|---|---|
| secaf_bias | netlist/secaf_bias.sp | 10 uA reference into wide-swing cascode nfet and pfet mirrors, vbn and vbp with decoupling; the vbp feed is one 10 um reference finger (5 uA), and each cascode-bias feed a reference finger at twice the length (about 2.5 uA) into a long diode; with `en` low, switches pull vbn and the nfet cascode bias to vss, vbp and the pfet cascode bias to vdd, and an nfet takes the host's reference to vss; one inverter makes the complement of `en` | about 20 uA (reference 10 uA, vbp branch 5 uA, two cascode biases of about 2.5 uA) |
| secaf_biquad1 | netlist/secaf_biquad1.sp | Sallen-Key sections P and N, nfet_01v8_lvt followers (W 20 um, L 0.5 um), nfet_01v8 sinks, res_high_po_1p41 R1 and R2 of 36 kOhm, each capacitor in two half banks, the second behind an nfet_01v8 mode switch with a pfet_01v8_lvt tie (W 0.42 um, L 2 um), one inverter for the complement of `wide` | 100 uA a side |
| secaf_biquad2 | netlist/secaf_biquad2.sp, drawn by layout/secaf_biquad2.tcl | Sallen-Key sections P and N, pfet_01v8_lvt followers (W 720 um, L 1.0 um, 36 fingers), pfet_01v8 sources, R1 and R2 of 18.7 kOhm each as two equal series halves of res_high_po_2p85 (l 80.83 um), an nfet_01v8 (W 45 um in 12 fingers, L 0.15 um) across the first half of each, on with `wide` high | 100 uA a side |
| secaf_buffer | netlist/secaf_buffer.sp | nfet_01v8_lvt followers (W 400 um, L 0.5 um) into 2 pF, nfet_01v8 sinks; with `en` low a pfet_01v8 header (W 20 um, L 0.35 um) cuts both followers from vdd and two nfets pull outp and outn to vss; one inverter makes the complement of `en` | 15 uA a side |
| secaf_trim_bank_c1q1a, _c1q1b, _c2q1a, _c2q1b, _c1q2, _c2q2 | netlist/secaf_trim_bank.sp (generated) | Cfix of 0.72 C in 16 elements and binary units of 0.047 C, each element one MIM square (two in biquad2's C1), switched by nfet_01v8, free plates tied by pfet_01v8_lvt (W 0.42 um, L 1 um) while off | none |
| secaf (top) | netlist/secaf.sp | the channel | |

The trim banks are generated by `netlist/gen_trim_banks.py` (`make banks`) from two generated
tables: netlist/trim_banks.csv, the nominal values written by the capacitor fit (`make fit`,
netlist/fit_banks.py), and netlist/trim_switches.csv, the switches' on-resistance written by `make
switches` (netlist/characterise_switches.py). Each capacitor of biquad1 is two half banks in
parallel on the same bits (the a half always connected, the b half through a mode switch), each
with its share of the fixed part and of every unit. At code 6 C1 and C2 are 4.143 and 5.208 pF in
biquad1, of which 27.5 % and 25.33 % stay in the wide mode, and 43.665 and 3.570 pF in biquad2,
fitted at tt on the channel with every block extracted. The fit holds tt near the centre of code 6,
holds biquad1's Q near 0.4485 and biquad2's -90 degree point near 613.5 kHz, and minimises the
Butterworth error of both modes (Design notes, "biquad2 at half the impedance"). biquad2's C1 is
large enough that its fixed elements and units are two MIM squares of 22.5 um each, and its trim
switches grow with the units (bit 0 is five 6 um fingers), which keeps the worst Ron·C near 2.1 ns.
Every unit carries a small lvt pfet (W 0.42 um, L 1 um) on its bit that ties its free plate to the
bank's terminal a while the bit is low, so an off unit follows that terminal under large jammers
instead of floating. The banks' 16-code table, read from the extracted biquad2 by the bank_law
bench (`make bank-law`), is in netlist/bank_law.csv, and the model takes each bank's law from it.

## Layout

Every block is drawn by its own Magic script, run in batch by `make layout`, which writes
build/layout/BLOCK.gds after Magic's full DRC reads zero, and the top cell's script places the four
blocks and writes build/layout/secaf.gds and its LEF abstract build/layout/secaf.lef. Each script
places the kit's generated devices and draws straight wires; the procedures that every script uses
(rectangles, via stacks, rings, placing a generated device, ports) are in layout/draw.tcl, and
nothing there routes. Both biquads draw their trim banks with one procedure, draw_bank in
layout/trim_bank.tcl, which reads each bank's sizes from its generated subcircuit, including how
many MIM squares make one element. Device sizes are read from the netlists each time a script runs,
and pitches, plate offsets and ring margins come from the kit's generator procedures or from the
bounding boxes of the generated devices, so a resize or a bank refit redraws the block. Each block
and the top cell has its own configuration, which runs Magic's and KLayout's DRC, LVS, extraction,
one row on that block alone and a planted layout fault that LVS catches.

| Cell | Script | Size (um) | Area (um²) |
|---|---|---|---|
| secaf_biquad1 | layout/secaf_biquad1.tcl | 283.3 by 438.6 | 124,245 |
| secaf_biquad2 | layout/secaf_biquad2.tcl | 449.9 by 366.9 | 165,043 |
| secaf_buffer | layout/secaf_buffer.tcl | 52.3 by 75.3 | 3,935 |
| secaf_bias | layout/secaf_bias.tcl | 101.3 by 136.1 | 13,781 |
| secaf | layout/secaf.tcl | 825.9 by 537.0 | 443,840 |

The areas are the figures CELL.area_um2 of `signoff run signoff/CELL.toml` (secaf_top.toml for the
top cell), and the top cell's limit is 450,000 um². The top cell's LEF abstract is
build/layout/secaf.lef.

### biquad2

`layout/secaf_biquad2.tcl`.

Both C1 banks form one array across the top. Under it runs a channel of seven straight tracks
(xn, xp, vss, yp, yn, inp and inn, top to bottom), and under the channel both C2 banks form a
smaller array at the left with the MOS row to its right. The two pfet followers stand in the
middle of the row, each in its own n-well tied to its source, and the pfet sources at its ends in
n-wells at vdd, each device inside a p+ guard ring. The resistors lie turned in one band under C2
and the MOS row: R2 under C2, from y at its outer end, and R1 under the MOS row, towards the
inputs at its outer end, the two meeting at x. Each resistor is four lines of res_high_po_2p85
bars of l 80.83 um (dummy, P, N, dummy), each line holding a first half and a second half end to
end, joined at the mid node. The four wide-mode switches stand in a row under the resistors, each
under the half that it shorts and wired to its mid node and far end. Their gates share one
metal3 line, which leaves the lower edge as wide. The follower outputs leave the MOS row at its
sides and run under the switches to spines at the right edge, outp on metal4 across the gate
line, and the output ports leave those spines beside the MOS row.

Each array has 16 columns of four elements, and an element is as many MIM squares as its bank's
subcircuit gives, stacked in its column and strapped where they stand (two squares of 22.5 um in
C1, one in C2). A column belongs to one half, and P and N columns are interleaved so that both
halves share one centroid, with each N column holding the contents of the mirrored P column
upside down. A column holds fixed elements or the units of one bit, except one column a half
that holds bit 1, bit 0 and a dummy unit whose plates are tied together. The units of a column are
strapped straight down the column on metal4, and every strap leaves the array at its half's edge,
the P half's at the top and the N half's at the bottom. C1's bit-0 unit is strapped along its left
edge past the two bit-1 units, and C2's leaves on metal2 under them, so no bit's wiring passes
under a plate on vss. Outside each edge of an array, in this order, run the common-plate bus (out
for C1, y for C2), one short track per bit to that bank's four switches, the switches with the
bank's four ties in one n-well tapped to the bank's terminal a (out for C1, y for C2), and then
the bus of terminal b (x for C1, vss for C2), the bit lines and vss. A column of 2 um wide MIM
dummies with both plates on vss flanks each array on the left and right.

The top plates are contacted over 3 % of their width, which is at or near the kit's minimum cut,
and metal4 reaches a top plate only over that contact. Magic extracts metal4 over a top plate
as capacitance to the bottom plate although capm screens it, so a fully contacted plate reads
about 4.5 % high. `make mim-unit` draws one unit of each bank alone, its squares strapped as in
the array, and extracts it (Magic, capacitance only):

| Unit | Device | Term at 3 % | Term at the kit's default (100 %) |
|---|---|---|---|
| C1, two squares of 22.50 um | 2052.1 fF | 8.66 fF (0.42 %) | 4.48 % |
| C2, one square of 9.01 um | 167.8 fF | 1.51 fF (0.90 %) | 4.64 % |

What is left at 3 % is the fringe of the contact strip's edges, which does not shrink below the
minimum cut.

| Edge | Ports, in order |
|---|---|
| left | yp, yn, inp, inn (top to bottom) |
| bottom, at the left corner | t3, t2, t1, t0, vss (on their spines) |
| bottom, under the resistors | wide |
| right | xn, xp, vdd, vbp, outp, outn (top to bottom) |

The pictures are drawn from the GDS by `doc/plot_layout.py` (`make layout-png`).

![biquad2 as drawn](doc/layout_biquad2.png)

### biquad1

`layout/secaf_biquad1.tcl`. The four banks (the a and b halves of C1 and of C2) are each one
common-centroid array of both sides, drawn by the same procedure as biquad2's, with narrow dummies
and each bit strapped locally, stacked from the top. Below them one row holds the followers, the
sinks, the mode switches with their ties and the inverter; each nfet_01v8_lvt follower sits in its
own p-well tied to its source, inside a deep n-well with an n+ ring at vdd. The resistors lie in
one row at the bottom: dummy, R1 P, R1 N, R2 N, R2 P, dummy.

| Edge | Ports |
|---|---|
| left | wide, inp, inn |
| right | vdd, vbn, outp, outn |
| bottom | t0 to t3, vss |

![biquad1 as drawn](doc/layout_biquad1.png)

### Buffer

`layout/secaf_buffer.tcl`. The two followers (40 fingers of 10 um) are stacked, each in its own
p-well tied to its source by a p+ ring, both inside one deep n-well with an n-well ring, an n+ tap
ring at vdd and an n-well strip between the p-wells. Their drains leave on the left to a spine of
their own (fdrain), beside the vdd spine. The two sinks share one row as P N N P about one
centroid, each drawn as two 15 um fingers. The power-down row lies above the deep n-well: the
header, the inverter and the two output pulls, the outp pull's drain over the outp spine. inp and
inn are on the left edge, outp and outn on the right, vdd and en at the top and vss and vbn at the
bottom.

![buffer as drawn](doc/layout_buffer.png)

### Bias block

`layout/secaf_bias.tcl`, from netlist/secaf_bias.sp, with the unit fingers of the copies read from
netlist/secaf_biquad1.sp and netlist/secaf_biquad2.sp. Every finger sits in its own guard ring, and the rings of a
row are joined on li and tapped once at the row's left end. The nfet row lies at the bottom and
the pfet row above it, with the gate tracks between them, the nfet drains and sources under the
nfet row and the pfet drains and sources over the pfet row. The filter resistor stands upright at
the right of the rows, and nets held in more than one bank of tracks are joined by metal4 columns
beyond it.

| Row | Fingers, left to right |
|---|---|
| nfet | sink unit finger (dummy), ref, casp feed, vbp feed, ref, cascode, casn diode, vbn decoupling, the three off switches, inverter |
| pfet | source unit finger (dummy), bottom, casn feed, cascode (two fingers), casp diode, vbp decoupling, the two off switches, inverter |

On vbn the reference's two 10 um fingers (L = 2 um) stand either side of the vbp feed, one 10 um
finger at L = 2 um, and the casp feed, one 10 um finger at L = 4 um. On vbp the bottom device
(30 um, L = 2 um) stands beside the casn feed (30 um, L = 4 um). The unit finger of biquad1's sinks
(50 um, L = 2 um) stands beside the nfet mirror and that of biquad2's sources beside the pfet
mirror, each with every terminal on its rail.

| Edge | Ports, in order |
|---|---|
| left | vdd, iref, en, vss (top to bottom) |
| right | vbn, vbp (top to bottom) |

![bias block as drawn](doc/layout_bias.png)

### Top cell

`layout/secaf.tcl` reads the four blocks from their GDS without redrawing them. biquad1 sits at the
left, biquad2 to its right so that out1p and out1n are two straight tracks, the buffer right of
biquad2's outputs and the bias block 6 um above biquad2's right end. The blocks are joined by
straight wires, horizontal on metal3 and vertical on metal4; each P and N pair runs side by side at
equal length. en runs from its pin beside the bias block down into the gap over biquad2, across it
and down onto the buffer's upper edge. A p+ ring runs round the cell's edge. The inputs and outputs
sit on opposite edges, so the input pair and the output pair are as far apart as the cell allows;
the Ports table gives each port's LEF edge and layer. biquad2 and the bias block over it set the
cell's height, and the trunks run 4.5 um under the lowest block.

![top cell as drawn](doc/layout_secaf.png)

## Ports

| Port | Direction | Level | Function | LEF edge, layer |
|---|---|---|---|---|
| inp, inn | input | 1.1 V common mode | differential input, 200 ohm source per side | left, met3 |
| outp, outn | output | 0.535 to 0.651 V common mode over tt, slow and fast; 0.352 to 0.828 V over the crossings | differential output, 2 pF load per side; held at vss while `en` is low | right, met2 |
| iref | input | about 0.6 to 0.7 V | 10 uA reference current into the pin, from a source with compliance (a pfet mirror in the testbench) | top, met4 |
| t0 to t3 | input | 0 or vdd | trim code, static levels from the host, shared by all twelve banks | bottom, met4 |
| en | input | 0 or vdd | enable, static level from the host: high on, low power-down (every bias current cut) | top, met4 |
| wide | input | 0 or vdd | bandwidth, static level from the host: low 613.5 kHz, high 1227 kHz | left, met3 |
| vdd | supply | 1.62 to 1.98 V | supply, deep n-wells tie here | top, met4 |
| vss | supply | 0 V | ground and substrate | top, met4 |

The output range is from the ac bench at every crossing (`make crossings`, every block
extracted): 0.352 V at fs, 85 C, 1.62 V and 0.828 V at sf, -40 C, 1.98 V. The largest 100 kHz
input at 1 % THD is at least 0.645 V peak differential at every corner and crossing (sf, -40 C,
1.62 V), and 0.900 V at tt; the datasheet gives it at each point.

## Trim

`secaf/trim.py` runs the channel's .ac at 27 C and 1.8 V at the process of the run, over the 16
codes in one ngspice process, and picks the code whose -3 dB frequency lies nearest 613.5 kHz.
Every command bench (ac, noise, im3, selectivity, step, full_scale) calls it first and then applies the code
at the temperature and supply of its own point, on the same circuit text and seed, so a mismatch
sample is trimmed on itself. Each prints trim_code and trim_residual_pct beside its figures.
SECAF holds no logic: the trim pins t0 to t3 are static levels that the host sets once per part
and holds.

## Wide mode

With `wide` high every R·C product of both biquads halves and the corner moves to 1227 kHz. biquad1
disconnects the b half of each bank with an nfet_01v8 mode switch at the trim switches' level (out1
for C1, vss for C2), driven by the complement of `wide` from one inverter inside biquad1. While the
switch is off, a small lvt pfet holds the b half's switched terminal at the bank's other terminal,
so no plate of it floats under jammers. biquad2 shorts the first half of R1 and of R2 with an
nfet_01v8 of W 45 um in 12 fingers and L 0.15 um, at the out1 level. The trim runs in the narrow
mode, and its code is applied in the wide mode. The ac, noise and im3 benches take the mode as an
argument (`python3 benches/ac.py wide`), and signoff/secaf_datasheet.toml runs them as ac_wide,
noise_wide and im3_wide.

The mode rows are judged by `signoff run signoff/secaf_datasheet.toml` after the trim with `wide`
low at each corner (every block extracted); the Results table above gives them. In the same run the
trim codes are 6, 1 and 13 at tt, slow and fast. biquad2's switches stay at or under 0.485 % of
their resistor half (about 9.35 kohm) at every process at -40 and 85 C and 1.62 V (`make
wide-switch`, schematic). Under jammers of 1.0 V peak differential each at 1.8 and 3.4 MHz in the
wide mode, no node of a disconnected half bank falls below 0.434 V or rises more than 0.081 V
above the bank's other terminal over 140 us at sf, -40 C, 1.62 V, slow and fast (`make
wide-plates`, schematic, with biquad1's mode ties at W 0.42 um, L 2 um and the banks' unit ties at
W 0.42 um, L 1 um).

## Enable

With `en` low the bias block pulls vbn and the nfet cascode bias to vss and vbp and the pfet
cascode bias to vdd, and an nfet inside the block takes the host's reference current to vss, so no
follower, sink or source conducts. The buffer makes its own complement of `en`: a pfet header cuts
its followers from vdd, and two nfets hold outp and outn at vss, within 11 nV. out2, the buffer's
input, is left where it rests (0.31 to 0.74 V), since a pull there would forward-bias the junctions
of biquad2's C1 ties, whose n-well is on out2 (Design notes, "Power-down pulls on out2
forward-biased biquad2's C1 ties"). The current into vdd is then leakage, at most 3.1 nA at fast.
The host's 10 uA keeps flowing into iref (18 uW at 1.8 V) unless the host cuts it, and that current
is not SECAF's supply current. The powerdown deck measures the vdd pin through its own zero-volt
source, prints the reference apart and prints the levels of out2 and of the outputs (out2_mv,
out_mv). When `en` rises the channel starts as from a supply ramp and settles within 5.9 us (wake,
slow).

## Model

`secaf/model.py` (numpy, scipy) describes each biquad side by its Sallen-Key transfer with a
follower of transconductance gm, gain G and gate capacitance, after the Sallen-Key Low Pass
Filter Design Routine (sections on the derivation, noise and the feedthrough transfer function):
the floor 1/(gm·R1), the notch, each noise source through its own transfer, and a third-order
follower coefficient. The model bench (`benches/model.py`) trims the transistor channel, fits
every block at that code from .ac, .noise and a two-tone transient, and compares the model's
rejection at 1.7 MHz with the transistors' (row model_rej_1p7, at most 1.5 dB, `signoff run
signoff/secaf.toml`). In the wide mode the model keeps biquad1's connected half banks and gives
biquad2 the resistors that its switches leave in circuit, each measured at the out1 level. With
an ideal follower, halving R or C doubles f0 and keeps Q exactly (tests/test_model.py). What
biquad1's disconnected half banks keep on its nodes (their ties, the mode switches' junctions and
the banks' wiring) is read by the bench from the run's extracted biquad1 at the trimmed code, by
an .ac of the block with x and y driven and the current into the parked nets measured, and the
model's wide biquad1 carries it to ground at x and in C2. The row model_wide_rej_3p4 holds the
model's rejection at 3.4 MHz within 1.5 dB of the transistors' either way (`signoff run
signoff/secaf_datasheet.toml`). The Results table gives both rows at each corner. The fitted
models run the records too long for transistors: doc/jammer_sweep.rst (IM3 against jammer
level), doc/trim_statistics.rst (trim residual over RC spread) and the noise trials of the Design
notes ("Noise stretch row missed").

## Use

The project needs `signoff`, the project's sign-off command, which is installed on the machine
image together with ngspice 45, Magic, KLayout's Python module (`$PYTHON_EXE`) and the sky130A PDK
under `$PDK_ROOT`. Python 3 with numpy, scipy and pytest is installed by `.ci/run`; the plots of
`make plots` and the records also need matplotlib.

    make              # draws every block, trims and runs every bench at tt through signoff sim, and prints the figures
    make test         # pytest, make layout, make signoff, then signoff/pending
    make signoff      # the drawn cells' configurations side by side, then the channel's three side by side, each with its time
    make layout       # every block's GDS, the top cell's GDS and its LEF in build/layout (about 30 s)
    make layout-png   # doc/layout_*.png from those GDS files
    make mim-unit     # one unit of each biquad2 bank, its squares strapped as in the array, drawn alone and extracted
    make fit          # refits the bank values for both modes on the channel with every block extracted (FIT_OPTIONS="...")
    make bank-law     # the banks' 16-code table that the model reads, netlist/bank_law.csv
    make switches     # characterises the trim switches and regenerates the banks
    make banks        # regenerates the banks from the two tables
    make crossings    # the crossings run in both modes and doc/crossings.rst (about 19 minutes on 8 cores)
    make wide-switch  # biquad2's wide-mode switches against 1 % of R1's half, 1.62 V, every process
    make wide-plates  # the disconnected half banks' plates under 1.0 V jammers in the wide mode
    make check-model  # fits the model at tt and holds it to the Butterworth row
    make records      # model fits and transistor IM3 at tt and the ends of temperature and supply (about 6 minutes)
    make jammer-sweep # IM3 against jammer level on the model, doc/jammer_sweep.rst
    make jammer-record    # the jammer bench at tt and every crossing beside the model, doc/jammer_record.rst (54 minutes at JOBS=2)
    make trim-statistics  # trim residual over RC spread on the model's drawn bank law, doc/trim_statistics.rst
    make noise-scaling    # the model's output noise split by source, and the trials against impedance and resistor split
    make plots        # the datasheet's plots and tables from the last runs

The eight configurations that sign SECAF off are

    signoff run signoff/secaf.toml            # the channel, every block extracted, the circuit faults and the margin rows
    signoff run signoff/secaf_datasheet.toml  # full scale, large jammers, supply rejection, mismatch, the drawn bank law, the wide mode and en
    signoff run signoff/secaf_large_signal.toml   # jammer_im3, free_plate and THD at 0.6 V at sf, -40 C, 1.62 V and fs, 85 C, 1.62 V
    signoff run signoff/secaf_biquad1.toml    # biquad1's DRC, LVS, extraction, biquad1_q and its layout fault
    signoff run signoff/secaf_biquad2.toml    # biquad2's DRC, LVS, extraction, biquad2_f0 and its layout fault
    signoff run signoff/secaf_buffer.toml     # the buffer's DRC, LVS, extraction, buffer_gain and its layout fault
    signoff run signoff/secaf_bias.toml       # the bias block's DRC, LVS, extraction, bias_startup and its layout fault
    signoff run signoff/secaf_top.toml        # the top cell's DRC, LVS, extraction, LEF, top_rej_stop and its layout fault

Only a last line of SIGNOFF PASS is signed off. All eight end in SIGNOFF PASS. `make signoff` runs
the configurations of the four drawn blocks and the top cell side by side, two threads each, and
then the channel's three side by side, three threads each, and prints each run's output whole with
its time.

signoff/secaf.toml includes, beside the specification's limits, the margin rows of
signoff/secaf_margins.limits.toml, which are judged on the channel's own runs:

| Row | Figure | Limit |
|---|---|---|
| noise_low | output noise, 10 kHz to 2 MHz, at -40 and 85 C | at most 120 uV |
| rej_stop_margin | least rejection, 5 to 30 MHz | at least 55 dB |
| power_margin | supply power at tt | at most 0.855 mW |

signoff/secaf_datasheet.toml also reports the mismatch rows, over 20 samples at code 6 at tt from
benches/mismatch.sp: the output offset (mismatch_offset, 3 sigma) and the spread (sigma) of gain
and phase at 600 kHz (mismatch_gain, mismatch_phase). signoff/secaf_large_signal.toml runs the
jammer bench and the THD of one transient at 0.6 V peak differential, without the full-scale
search, at its two crossings.

`signoff/pending` holds two rows: the noise row at ff with res and cap high, 85 C, 1.62 V, a
crossing that CI does not run, and a 'tool:' row on the screened MIM term that Magic's extraction
still counts. A single bench at a single corner runs as `signoff sim signoff/secaf.toml ac --corner tt`.
