# CORBI

CORBI is a switched-capacitor channel-select filter for one I or Q path of the zero-IF baseband
of a 2.4 GHz Bluetooth Low Energy receiver on SKY130. It is a second-order Butterworth low-pass
with a 500 kHz cutoff, clocked at 8 MHz from a 1.8 V supply (1.62 V to 1.98 V, -40 C to
125 C). A test mode, driven from two pins, puts the first integrator's output, the filter
output or vcm on a 20 pF tester pad. The datasheet is doc/datasheet.rst.

## How it works

The filter is a Fleischer-Laker biquad built from two integrators. Each integrator is a
two-stage Miller OTA with an lvt PMOS input pair and a nulling resistor, sized by gm/Id.
Capacitors are arrays of one 5 um x 5 um cap_mim_m3_1 unit (148 units in all), and the
coefficients are the bilinear map of the analog Butterworth prototype, so the numerator is
(1 + z^-1)^2 and the DC gain is exactly 1 (inverting about vcm). One switched input branch
feeds the first integrator, and a second (K2) passes the change of vin since the last p1 into
the second, which together place the double zero at half the clock rate.

The first integrator (v1) integrates in p2 and the second (vout) in p1, so p2 is the second
integrator's hold phase. The read edge is the rising edge of clk at the corbi pin, taken where
clk starts to rise (10 % of its level), at the end of p2. The ADC that follows tracks vout in p2
and samples it there, and clkgen delays p2e by about 2.8 ns and p2 by about 3.8 ns behind that
edge (tt), so no switch of the filter moves before the sample. The ADC must not start to track
until p1 and p1e have opened (about 3.5 ns after clk falls at tt, 5.5 ns at ss_cold), so the
charge of its sampling capacitor lands on vout while no filter capacitor samples it. Both
plates of K2 float through p2, so integrator 2 holds its output and the read edge sees the
bilinear response (28.17 dB at 2 MHz and 44.0 dB at 3 MHz from the coefficients,
doc/read_edge.rst). Switches on vcm and the virtual grounds are NMOS and open on the early
phases; switches on signal nodes are lvt transmission gates and open on the late phases.
clkgen is a cross-coupled NOR pair on the kit's transistors, whose early lead and non-overlap
come from minimum nfets discharging nfet gate capacitors (design note Clock generator).

A cascoded NMOS mirror takes the 10 uA reference and gives each OTA and the test buffer its
own 10 uA. The test controller (SystemVerilog, synthesised to sky130_fd_sc_hd) synchronises
tm0 and tm1, waits for a stable code, opens every mux gate, enables the buffer and closes the
new gate eight cycles later. testctl also goes through the stock OpenROAD flow on sky130hd
(doc/testctl_flow.rst).

A real-number SystemVerilog model (model/) evaluates the charge balance of each integrator once
a phase, with the capacitors of the extracted arrays, each OTA's DC gain and its settling in
each phase's load, all taken from block runs at the same corner. The corbi-level model adds
testctl's RTL and the test path, has corbi's pins, and carries the self-checking logic bench
and the long records (doc/model.rst, doc/logic_model.rst).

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
| vout | output | filter output, read as clk starts to rise (end of p2); loaded by the ADC's 1 pF sampling capacitor, which tracks from about 7.5 ns after clk falls until clk rises |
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

## Layout

The biquad core, two OTAs beside the common-centroid capacitor array with its dummy ring and
switch row, is drawn by Magic Tcl scripts from the kit's device generators (layout/). It
measures 236.7 um x 167.7 um. The OTA is 78.7 um x 73.7 um, each unit one finger, with its lvt
input pair common-centroid in its own n-well on the tail and dummy gates of bare poly tied to
their rings. sc_network is 148.8 um x 167.7 um, with every switch ring tied to its supply on
metal. Each passes DRC and LVS in its own configuration, and signoff/corbi.toml simulates the
extracted core, with its wiring between the OTAs and the network, in every whole-filter row.
Notes: doc/ota_layout.rst, doc/sc_network_layout.rst and doc/biquad_layout.rst.

![biquad core](doc/biquad_layout.png)

## Key parameters

| parameter | value |
|---|---|
| response | second-order Butterworth low-pass, bilinear, 500 kHz cutoff |
| clock | 8 MHz, two non-overlapping phases with early and late edges |
| supply | 1.62 V to 1.98 V, -40 C to 125 C |
| capacitors | 148 units of 5 um x 5 um cap_mim_m3_1 (ca 33, cb 38, k1 9, k2 2, k4 9, k5 29, k6 28) |
| OTA | two-stage Miller, lvt PMOS pair, about 205 uA, Cc 0.92 pF, Rz 2.6 kohm |
| read edge | where clk starts to rise, end of p2; integrator 2 holds through p2 |
| clock generator | 40 transistors and four gate capacitors, non-overlap 1.2 ns (ff, -40 C) to 3.0 ns (ss_cold) |
| test pad | 20 pF, 2 V/us buffer, high impedance in normal mode |

## Results

Every figure is from the `signoff run` of each configuration inside one .ci/run of commit
2a35ff9 on a clean clone with an empty HOME, worst over tt, ss_cold (ss, 1.62 V, -40 C, res and
cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap low). "Extracted" means the drawn ota and
sc_network were extracted (capacitance only) and the other blocks simulated from their
schematics with estimated wire loads. All four configurations ended SIGNOFF PASS, with every
planted fault caught (k5_count_slip, mode_decode and ota_rz_width in corbi, and one fault each
in sc_network and biquad). The datasheet (doc/datasheet.rst) lists least, typical and greatest
values from the same run.

| row | limit | worst | where | netlist | bench |
|---|---|---|---|---|---|
| OTA DC gain, output at 0.6 V | at least 65 dB | 66.8 dB | ff_hot, 125 C | extracted ota | ota_ac |
| OTA phase margin, each held phase, mux open and closed | at least 55 deg | 75.6 deg | ff_hot, 125 C | extracted | ota_stb |
| gain at 50 kHz | -0.5 dB to 0.5 dB | -0.013 dB | ff_hot | extracted | filter |
| gain at 500 kHz | -3.5 dB to -2.5 dB | -3.104 dB | ss_cold | extracted | filter |
| gain at 500 kHz, 5 mismatch samples | -3.5 dB to -2.5 dB | -3.108 dB | tt | extracted | filter |
| attenuation at 2 MHz | at least 22 dB | 25.0 dB | ss_cold | extracted | filter |
| THD, 0.6 Vpp at 100 kHz | at most -55 dBc | -70.6 dBc | ss_cold | extracted | thd |
| start-up settling | at most 20 us | 3.25 us | ff_hot | extracted | startup |
| supply current, buffer off | at most 1.6 mA | 0.433 mA | tt | extracted | supply |
| input to pad, test mode, 100 kHz | -0.5 dB to 0.5 dB | 0.0003 dB | tt | extracted | chip |
| test-path gain error | at most 1 % | 0.19 % | ff_hot | schematic | testpath |
| test buffer phase margin | at least 55 deg | 74.1 deg | ff_hot, 125 C | schematic | buffer_stb |
| model gain at 500 kHz, parameters from block runs | -3.5 dB to -2.5 dB | -3.139 dB | ff_hot | model, extracted blocks | rnm |
| model against transistors, gain at 500 kHz | at most 0.3 dB | 0.037 dB | ff_hot | model and extracted | model |
| testctl bench around the corbi-level model | no failure | 0 of 1220 checks | | RTL and model | logic |
| unknown outputs of testctl after reset | none | 0 of 1708 samples | | RTL | reset |
| testctl slack, setup and hold, slow and fast Liberty, 5 % derate | at least 0 ns | 0.102 ns | fast, hold | routed | flow |
| testctl routing and antenna violations | none | 0 | | routed | flow |
| vdd minus iref at 10 uA (own row) | at least 0.3 V | 0.660 V | ss_cold | extracted | filter |
| vout drift in the last 5 ns before the read edge (own row) | at most 0.6 mV | 0.224 mV | tt | extracted | filter |
| wrong output edges of testctl's gates against the RTL (own row) | none | none | every corner | schematic | testctl_alone |
| supply above which testctl's outputs stay low at power-up (own row) | at most 1.0 V | 0.616 V | tt | schematic | powerup |
| OTA open-loop margin in 3.0 pF (ota.toml) | at least 55 deg | 61.4 deg | ff_hot, 125 C | extracted | ota_loop |
| K6 ratio of the arrays (sc_network.toml) | 0.7346 to 0.7494 | 0.7487 | ff_hot | extracted | sc_ratio |
| core gain at 500 kHz (biquad.toml) | -3.5 dB to -2.5 dB | -3.109 dB | ss_cold | extracted core | core |
| output noise, sampled estimate (stretch) | at most 200 uV | 458 uV, missed | ff_hot | extracted | noise |
| OTA offset sigma, 30 samples (stretch) | at most 3 mV | 1.97 mV | tt | extracted ota | offset |

The model runs the filter bench's record in about 0.03 s of CPU time where the transistors with
the extracted core take 259 s to 291 s on the model bench's shorter record, a speed-up of 7500
to 9200 (model bench, each corner, same run). It differs from the transistors by 0.17 dB to
0.19 dB at 2 MHz (doc/model.rst).

The run above read the filter at the end of p2 with K2 unswitched, which gives 24.6 dB at
2 MHz from the coefficients. K2 is switched since, which restores the bilinear stopband
(doc/read_edge_stopband.rst). The noise figure is an estimate that adds
the kT/C of each switched group and each OTA's noise in each phase, carried to the read edge.
kT/C alone gives 91 uV at tt, and OTA 2's own noise in its hold phase 277 uV, so the stretch row
is missed and stays on the open list (doc/noise.rst).

That .ci/run took 2130 s (36 minutes) of wall time on 8 cores, with the four configurations run
side by side. A second .ci/run, of commit 32e8c06 (the noise cross-check's sizing, the
characteristics generator and documents since), ended the same way with the same figure in
every row, and took 2464 s (41 minutes), over the 40 minutes allowed with the extracted core,
because every whole-circuit run took 10 % to 30 % longer on the same machine. The longest single runs are still over the plan's 10 minutes a run, which stands
on the open list (doc/cpu_time.rst). The crossings and 30-sample mismatch runs outside CI are
in doc/tables/crossings.rst and doc/tables/mismatch_30.rst.

## Commands

The main job, the whole filter at typical with its figures printed:

    make filter

The tests, which .ci/run calls:

    make test

| target | what it does |
|---|---|
| `make bench BENCH=thd CORNER=ss_cold` | any bench at one corner |
| `make signoff` | every configuration in signoff/ |
| `make logic` | synthesises testctl and compiles its RTL for d_cosim |
| `make logic-sim` | testctl's Icarus testbench |
| `make logic-bench`, `make logic-reset` | the self-checking bench around the corbi-level model, and testctl's reset test |
| `make flow` | testctl through the stock OpenROAD flow, with its slack and violations |
| `make layout` | draws ota, sc_network and the biquad core into build/layout |
| `make layout-png`, `make layout-png-ota` | redraw the layout pictures in doc |
| `make crossings` | each block's shortest bench at the five crossings (run with -j5) |
| `make mismatch-30` | corner_gain and offset with 30 samples at tt and ss_cold |
| `make cpu-time` | wall time of each run of the last signoff run of corbi.toml |
| `make cpu-time-gates` | one filter run at ss_cold with tie cells and with testctl's gates |
| `make gmid`, `make ota-recheck`, `make ota-variants` | gm/Id tables, the OTA re-check over Cc, output length and tail current, and its sweep copy |
| `make switch-sweep`, `make buffer-dc` | switch on-resistance and the test buffer's input range |
| `make sc-network` | types out circuit/sc_network.spice from the coefficient script |
| `make model-params` | writes model/nominal.params from the unit counts with an ideal OTA |
| `make model-records CORNER=tt` | the rnm bench at the corner, then the model's frequency response, image response and spectrum (doc/tables/model_tt.rst) |
| `make -j3 plots` | the datasheet's plots from their own runs (doc/tables/plots.rst) |
| `make noise-check` | the seeded transient noise run at tt beside the estimate for the same sources |
| `make characteristics VALUES=...` | the datasheet's table of electrical characteristics from a signoff run |

## Sign-off

The project needs `signoff`, the sign-off command of this design flow, which runs every bench
at every corner and holds each figure to the specification. Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the open list,
signoff/pending, which CI prints. The project also needs ngspice (with its Icarus
co-simulation library), Yosys, Icarus Verilog, Magic, KLayout's Python module, Tcl with tcllib,
the sky130A PDK under PDK_ROOT, and OpenROAD with its stock flow scripts under FLOW_HOME.

## Layout of the repository

| folder | contents |
|---|---|
| circuit | one subcircuit a file: ota, sc_network, bias, clkgen, testmux, testbuf, then biquad and corbi |
| benches | ngspice decks, one a bench, and their fixtures |
| logic | testctl in SystemVerilog, its testbenches, the synthesis scripts and the OpenROAD flow settings |
| model | the real-number model: the biquad, the test path, the corbi level, a tone testbench and the nominal parameters |
| layout | Magic Tcl scripts that draw the blocks from the kit's device generators |
| tools | Tcl scripts for coefficients, gm/Id tables, netlists, bench figures and tables |
| tests | tests of the Tcl measurements, with their cases and planted faults |
| doc | design notes, the design review, design failures and recorded tables |
| signoff | the configurations, the copy of the locked limits and the open list |
