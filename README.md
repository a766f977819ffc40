# CORBI

CORBI is a switched-capacitor channel-select filter for one I or Q path of the zero-IF baseband
of a 2.4 GHz Bluetooth Low Energy receiver on SKY130. It is a second-order Butterworth low-pass
with a 500 kHz cutoff, clocked at 8 MHz from a 1.8 V supply (1.62 V to 1.98 V, -40 C to
125 C). A test mode, driven from two pins, puts the first integrator's output, the filter
output or vcm on a 20 pF tester pad.

## How it works

The filter is a Fleischer-Laker biquad built from two integrators. Each integrator is a
two-stage Miller OTA with an lvt PMOS input pair and a nulling resistor, sized by gm/Id.
Capacitors are arrays of one 5 um x 5 um cap_mim_m3_1 unit (148 units in all), and the
coefficients are the bilinear map of the analog Butterworth prototype, so the numerator is
(1 + z^-1)^2 and the DC gain is exactly 1 (inverting about vcm). The switched input branch
feeds the first integrator and an unswitched one feeds the second, which together place the
double zero at half the clock rate.

The first integrator (v1) integrates in p2 and the second (vout) in p1, so p2 is the second
integrator's hold phase. The read edge is the rising edge of clk at the corbi pin, taken where
clk starts to rise (10 % of its level), at the end of p2. The ADC that follows tracks vout in p2
and samples it there, and clkgen delays p2e by about 0.7 ns and p2 by about 1.4 ns behind that
edge, so no switch of the filter moves before the sample. The ADC must not start to track
until p1 and p1e have opened (about 1.5 ns after clk falls at tt, 2.4 ns at ss_cold), so the
charge of its sampling capacitor lands on vout while no filter capacitor samples it. In p2
vout still follows vin through the unswitched K2 branch, which sets the attenuation at 2 MHz
for this edge (24.6 dB from the coefficients). Switches on vcm and the virtual grounds are
NMOS and open on the early phases; switches on signal nodes are lvt transmission gates and
open on the late phases.

A cascoded NMOS mirror takes the 10 uA reference and gives each OTA and the test buffer its
own 10 uA. The test controller (SystemVerilog, synthesised to sky130_fd_sc_hd) synchronises
tm0 and tm1, waits for a stable code, opens every mux gate, enables the buffer and closes the
new gate eight cycles later.

```
          +----------------------------------------------------------+
 iref --->| bias: cascoded NMOS mirror, 10 uA sinks                  |
          +----+-----------+-----------+-----------------------------+
               |ib1        |ib2        |ib_buf (cut unless buf_en)
 vin --+  +----v-----------v----+      |
       +->| biquad              |      |     +---------+   +---------+
 vcm ---->|  sc_network and     |--v1--+---->| testmux |-->| testbuf |--> pad (20 pF)
          |  two ota            |--vout+---->| v1 vout |   | follower|
          +----^----------------+      |     | vcm     |   +----^----+
               | p1 p1b p1e p2 p2b p2e |     +----^----+        | buf_en
 clk --+->[clkgen: non-overlap]        +--> vout   | sel_*      |
       +->[testctl: synchroniser, decode, break-before-make]----+
 tm0 tm1 rst_n ---^
```

## Signals

| pin | direction | function |
|---|---|---|
| vin | input | filter input, 0.3 V to 0.9 V about vcm, driven through 1 kohm |
| vout | output | filter output, read as clk starts to rise (end of p2); loaded by the ADC's 1 pF sampling capacitor, which tracks from 4 ns after clk falls until clk rises |
| vcm | input | signal ground, 0.6 V through 100 ohm |
| iref | input | reference current, 10 uA into the pin |
| clk | input | 8 MHz clock, 50 % duty |
| rst_n | input | asynchronous reset of the test controller, active low |
| tm0, tm1 | input | test-mode pins, asynchronous |
| pad | output | tester pad, 20 pF; high impedance in normal mode |
| vdd, vss | supply | 1.62 V to 1.98 V |

| tm1 tm0 | mode | pad shows |
|---|---|---|
| 0 0 | normal | high impedance, buffer off |
| 0 1 | observe integrator | v1 |
| 1 0 | observe output | vout |
| 1 1 | calibrate | vcm, so the tester reads the buffer offset |

A tester sets the code, waits at least 4 us after the last pin change and measures the pad.

## Results

Every figure is from the `signoff run signoff/corbi.toml` inside one .ci/run of commit
21189ce on a clean clone, on the schematic with junction areas and estimated wire loads (no
block is drawn yet), worst over tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot
(ff, 1.98 V, 125 C, res and cap low). The verdict of that run was SIGNOFF OPEN: every binding
row on transistors was met, and the model, logic and flow rows are open (signoff/pending).

| row | limit | worst | where | bench |
|---|---|---|---|---|
| OTA DC gain | at least 65 dB | 67.3 dB | ff_hot, 125 C | ota_ac |
| OTA phase margin, each held phase, mux open and closed | at least 55 deg | 73.9 deg | ff_hot, 125 C | ota_stb |
| gain at 50 kHz | -0.5 dB to 0.5 dB | -0.105 dB | ff_hot | filter |
| gain at 500 kHz | -3.5 dB to -2.5 dB | -2.87 dB (-2.96 dB at ss_cold) | ff_hot | filter |
| gain at 500 kHz, 5 mismatch samples | -3.5 dB to -2.5 dB | -2.92 dB | tt | filter |
| attenuation at 2 MHz | at least 22 dB | 27.8 dB | ff_hot | filter |
| THD, 0.6 Vpp at 100 kHz | at most -55 dBc | -56.2 dBc | tt | thd |
| start-up settling | at most 20 us | 3.06 us | ff_hot | startup |
| supply current, buffer off | at most 1.6 mA | 0.411 mA | tt | supply |
| input to pad, test mode, 100 kHz | -0.5 dB to 0.5 dB | -0.0147 dB | tt | chip |
| test-path gain error | at most 1 % | 0.19 % | ff_hot | testpath |
| test buffer phase margin | at least 55 deg | 74.1 deg | ff_hot, 125 C | buffer_stb |
| vdd minus iref at 10 uA (own row) | at least 0.3 V | 0.660 V | ss_cold | filter |
| vout drift in the last 5 ns before the read edge (own row) | at most 0.6 mV | 0.219 mV | ff_hot | filter |
| wrong output edges of testctl's gates against the RTL (own row) | none | none | every corner | testctl_alone |
| output noise, estimate from .noise (stretch) | at most 200 uV | 637 uV, missed | ff_hot | noise |
| OTA offset sigma, 30 samples (stretch) | at most 3 mV | 1.84 mV | tt | offset |
| model gain, model against transistors | | not built | | rnm, model |
| testctl bench, reset, flow slack and violations | | not built | | logic, reset, flow |

The filter and thd rows above were read at the earlier read edge, where clk starts to fall.
Their schematic figures at the end of p2, one run at each corner, are in the design note
THD and the ADC's sampling kick (THD -73.1 dBc at worst, 24.9 dB at 2 MHz). No whole signoff
run has been made at the new edge.

Every bench that runs testctl's gates sets ngspice's reltol to 1e-4, since at the default the
kit's flip-flops can change state on their own (doc/testctl_flop_upset.rst); the row
testctl_gate_sequence checks the gates alone at every corner.

That .ci/run took 6043 s (101 minutes) of wall time on 8 cores, set by the startup runs with
the gates. The noise figure is a held-phase .noise estimate that integrates each OTA's
wideband noise in unity gain up to 1 GHz; a sampled output folds that noise differently, and
no transient noise run has checked by how much. It stays on the open list.

## Commands

The main job, the whole filter at typical with its figures printed:

    make filter

The tests, which .ci/run calls:

    make test

Other targets: `make bench BENCH=thd CORNER=ss_cold` runs any bench at one corner,
`make signoff` runs every row, `make logic` synthesises the test controller, `make logic-sim`
runs its Icarus testbench, `make gmid` writes the gm/Id tables, `make ota-recheck` re-checks
the OTA against Cc, output-stage length and tail current at every corner, `make switch-sweep`
and `make buffer-dc` record the switch on-resistance and the test buffer's input range, and
`make sc-network` types out circuit/sc_network.spice from the coefficient script, `make layout`
draws the ota, sc_network and the biquad core that joins them in Magic into build/layout (their
sign-off is `signoff run` on signoff/ota.toml, signoff/sc_network.toml and signoff/biquad.toml),
`make layout-png` redraws the layout pictures in doc, and
`make cpu-time` times one filter run at ss_cold with tie cells and with testctl's gates.
`make layout` draws the OTA in Magic from the kit's device generators into
build/layout/ota.gds, which signoff/ota.toml judges (DRC, LVS, extraction and an open-loop
margin row on the extracted netlist). `make ota-variants` writes the simulated views of the
OTA (circuit/ota_estimated.spice with estimated wire loads, benches/ota_sweep.spice for the
re-check) from circuit/ota.spice.

## Sign-off

The project needs `signoff`, the sign-off command of this design flow, which runs every bench
at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the open list,
signoff/pending, which CI prints. The project also needs ngspice, Yosys, Icarus Verilog, Tcl
with tcllib and the sky130A PDK under PDK_ROOT.

## Layout of the repository

| folder | contents |
|---|---|
| circuit | one subcircuit a file: ota, sc_network, bias, clkgen, testmux, testbuf, then biquad and corbi |
| benches | ngspice decks, one a bench, and their fixtures |
| logic | testctl in SystemVerilog, its testbench and the synthesis scripts |
| layout | Magic Tcl scripts of the drawn blocks and the common-centroid placement |
| tools | Tcl scripts for coefficients, gm/Id tables, netlists and bench figures |
| layout | Magic Tcl scripts that draw the layout from the kit's device generators |
| tests | tests of the Tcl measurements, with their cases |
| doc | design notes, the design review, design failures and recorded tables |
| signoff | the configuration, the copy of the locked limits and the open list |
