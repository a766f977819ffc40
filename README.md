# CORBI

CORBI is a switched-capacitor channel-select filter for one I or Q path of the zero-IF baseband
of a 2.4 GHz Bluetooth Low Energy receiver on SKY130. It is a second-order Butterworth low-pass
with a 500 kHz cutoff, clocked at 8 MHz from a 1.8 V supply (1.62 V to 1.98 V, -40 C to
125 C). A test mode, driven from two pins, puts the first integrator's output, the filter
output or vcm on a 20 pF tester pad, and an enable pin powers it down to leakage. The datasheet
is doc/datasheet.rst.

## How it works

The filter is a Fleischer-Laker biquad built from two integrators. Each integrator is a
two-stage Miller OTA with an lvt PMOS input pair and a nulling resistor, sized by gm/Id.
Capacitors are arrays of one 5 um x 5 um cap_mim_m3_1 unit (148 units in all), and the
coefficients are the bilinear map of the analog Butterworth prototype, so the numerator is
(1 + z^-1)^2 and the DC gain is exactly 1 (inverting about vcm). One switched input branch
feeds the first integrator, and a second (K2) passes the change of vin since the last p1 into
the second, which together place the zeros near half the clock rate: at 3.73 MHz, since the
unit counts give K1 K5 / K2 = 3.954 where the ideal coefficients give 4. A tone near the clock
rate aliases into the band at the gain of its alias (7.5 MHz lands at 500 kHz at -3.1 dB), so
the stage ahead must reject 5 MHz to 11 MHz (datasheet, Aliasing).

The first integrator (v1) integrates in p2 and the second (vout) in p1, so p2 is the second
integrator's hold phase. The read edge is the rising edge of clk at the corbi pin, taken where
clk starts to rise (10 % of its level), at the end of p2. The ADC that follows tracks vout in p2
and samples it there, and clkgen delays p2e by about 2.9 ns behind that edge (tt), so no switch
of the filter moves before the sample. The ADC must not start to track until p1 and p1e have
opened (about 4.0 ns after clk falls at tt, 6.4 ns at ss_cold), so the charge of its sampling
capacitor lands on vout while no filter capacitor samples it. Both plates of K2 float through
p2, so integrator 2 holds its output and the read edge sees the bilinear response (28.17 dB at
2 MHz and 44.0 dB at 3 MHz from the coefficients, doc/read_edge.rst). Switches on vcm and the
virtual grounds are NMOS and open on the early phases; switches on signal nodes are lvt
transmission gates and open on the late phases. clkgen is a cross-coupled NOR pair on the
kit's transistors, whose early lead and non-overlap come from minimum nfets discharging nfet
gate capacitors. Each phase's hold arms as soon as the phase starts, so no clk pulse closes both
phases together, and a pulse of 8.2 ns or more gives a whole phase (design note Clock
generator).

A cascoded NMOS mirror takes the 10 uA reference and gives each OTA and the test buffer its own
10 uA. With en low, the bias block opens iref at the pin, pulls its mirror and cascode gates to
vss and the OTAs' mirror gates to vdd, and the test controller is held in reset, so the IP
draws only leakage (design note Power-down). The test controller (SystemVerilog, synthesised to
sky130_fd_sc_hd) synchronises tm0 and tm1, waits for a stable code, opens every mux gate,
enables the buffer and closes the new gate eight cycles later. testctl also goes through the
stock OpenROAD flow on sky130hd (doc/testctl_flow.rst).

A real-number SystemVerilog model (model/) evaluates the charge balance of each integrator once
a phase, with the capacitance between its nets from the extracted core, each OTA's DC gain and
its settling in each phase's load over the windows that the clkgen bench measures, all taken
from runs at the same corner. The corbi-level model adds
testctl's RTL and the test path, has corbi's pins, and carries the self-checking logic bench
and the long records (doc/model.rst, doc/logic_model.rst).

```
          +----------------------------------------------------------+
 iref --->| bias: cascoded NMOS mirror, 10 uA sinks                  |
 en ----->| en low: iref opened, sinks off, OTA mirror gates to vdd  |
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
 tm0 tm1 rst_n en -^
```

## Signals

| pin | direction | function |
|---|---|---|
| vin | input | filter input, 0.3 V to 0.9 V about vcm, driven through 1 kohm |
| vout | output | filter output, read as clk starts to rise (end of p2); loaded by the ADC's 1 pF sampling capacitor, which tracks from about 7.5 ns after clk falls until clk rises |
| vcm | input | signal ground, 0.6 V through 100 ohm |
| iref | input | reference current, 10 uA into the pin |
| clk | input | 8 MHz clock, 50 % duty; stopped and started through a glitch-free gate, with no pulse under 8.2 ns |
| rst_n | input | asynchronous reset of the test controller, active low |
| tm0, tm1 | input | test-mode pins, asynchronous |
| en | input | enable; low powers the filter down, with clk stopped first |
| pad | output | tester pad, 20 pF; high impedance in normal mode and in power-down |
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
metal. `make ring-ties` traces each tap ring of both drawn blocks on li and metal alone to its
supply, since LVS merges taps through the substrate. Each passes DRC and LVS in its own
configuration, and signoff/corbi.toml simulates the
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
| clock generator | 39 transistors and five gate capacitors, non-overlap 1.22 ns (ff, -40 C) to 2.86 ns (ss_cold, -40 C) on p1, p1b, p1e and p2e (clkgen bench) |
| test pad | 20 pF, 2 V/us buffer, high impedance in normal mode and in power-down |
| power-down | en low: 0.013 uA at tt, 5.26 uA at ff_hot, wake-up within 3.50 us |

## Results

Every figure is from the `signoff run` of each configuration inside one .ci/run of commit
f213962 on a clean clone with an empty HOME, run under `taskset -c 0,1` on two cores, worst over
tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap
low). In the netlist column, "extracted core" means the drawn core, both OTAs and sc_network
with the wiring between them, extracted (capacitance only); "extracted ota" and "extracted
sc_network" mean those blocks extracted alone; "schematic" means no drawn block takes part.
bias, clkgen, testmux and testbuf always run from their schematics with estimated wire loads,
which is why signoff's own table calls every whole-circuit row "met on the schematic". All four
configurations ended SIGNOFF PASS, with every planted fault caught: k5_count_slip, mode_decode,
ota_rz_width, ota1_pullup_missing and ota_cc_count in corbi, layout_unit_net and ring_via in
sc_network, and core_swapped_inputs in biquad.

| row | limit | worst | where | netlist | bench |
|---|---|---|---|---|---|
| OTA DC gain, output at 0.6 V | at least 65 dB | 66.9 dB | ff_hot, 125 C | extracted ota | ota_ac |
| OTA phase margin, each held phase, mux open and closed | at least 55 deg | 75.8 deg | ff_hot, 125 C | extracted ota and sc_network | ota_stb |
| gain at 50 kHz | -0.5 dB to 0.5 dB | 0.005 dB | tt | extracted core | filter |
| gain at 500 kHz | -3.5 dB to -2.5 dB | -3.089 dB | ff_hot | extracted core | filter |
| gain at 500 kHz, 5 mismatch samples | -3.5 dB to -2.5 dB | -3.068 dB | tt | extracted core | filter |
| attenuation at 2 MHz | at least 22 dB | 28.71 dB | ss_cold | extracted core | filter |
| THD, 0.6 Vpp at 100 kHz | at most -55 dBc | -70.8 dBc | ss_cold | extracted core | thd |
| start-up settling | at most 20 us | 3.25 us | ff_hot | extracted core | startup |
| supply current, buffer off | at most 1.6 mA | 0.448 mA | tt | extracted core | supply |
| input to pad, test mode, 100 kHz | -0.5 dB to 0.5 dB | 0.007 dB | tt | extracted core | chip |
| test-path gain error | at most 1 % | 0.19 % | ff_hot | schematic | testpath |
| test buffer phase margin | at least 55 deg | 74.1 deg | ff_hot, 125 C | schematic | buffer_stb |
| model gain at 500 kHz, parameters from block runs | -3.5 dB to -2.5 dB | -3.081 dB | ff_hot | model, extracted ota and core | rnm |
| model against transistors, gain at 500 kHz | at most 0.3 dB | 0.003 dB | tt | model and extracted core | model |
| testctl bench around the corbi-level model | no failure | 0 | | RTL and model | logic |
| unknown outputs of testctl after reset | none | 0 | | RTL | reset |
| testctl slack, setup and hold, slow and fast Liberty, 5 % derate | at least 0 ns | 0.113 ns | fast, hold | routed | flow |
| testctl routing and antenna violations | none | 0 | | routed | flow |
| attenuation at 3 MHz (own row, stopband_3m) | at least 38 dB | 46.64 dB | ss_cold | extracted core | filter |
| attenuation at 2 MHz (own row, stopband_2m) | at least 27 dB | 28.71 dB | ss_cold | extracted core | filter |
| settling error left on v1 when p2 ends (own row, settle_v1) | at most 0.3 mV | 0.058 mV | ss_cold | extracted core | filter |
| settling error left on vout when p1 ends (own row, settle_vout) | at most 0.3 mV | 0.019 mV | ss_cold | extracted core | filter |
| vout drift in the last 5 ns before the read edge (own row) | at most 0.6 mV | 0.004 mV | ss_cold | extracted core | filter |
| vdd minus iref at 10 uA (own row) | at least 0.3 V | 0.641 V | ss_cold | extracted core | filter |
| clock non-overlap on p1, p1b, p1e and p2e, least and greatest (own rows) | 1 ns to 4 ns | 1.219 ns, 2.856 ns | ff_hot -40 C, ss_cold -40 C | schematic clkgen, extracted sc_network | clkgen |
| p1e ahead of p1 and p1b (own row) | at least 0.5 ns | 0.698 ns | ff_hot, -40 C | schematic clkgen, extracted sc_network | clkgen |
| read edge to p2e opening (own row) | at least 0.7 ns | 2.079 ns | ff_hot, -40 C | schematic clkgen, extracted sc_network | clkgen |
| phases of both sides together, clk pulses of 3 ns to 12 ns (own row) | at most 10 % of vdd | 0.39 % | tt | schematic clkgen, extracted sc_network | clkgen_pulse |
| wrong output edges of testctl's gates against the RTL (own row) | none | 0 | every corner | schematic | testctl_alone |
| supply above which testctl's outputs stay low at power-up (own row) | at most 1.0 V | 0.680 V | tt | schematic | powerup |
| current with en low and clk stopped, tt and ss_cold (own row) | at most 1 uA | 0.013 uA | tt | extracted core | powerdown |
| current with en low and clk stopped, ff_hot (own row) | at most 20 uA | 5.26 uA | ff_hot | extracted core | powerdown |
| mirror gates off their power-down rails (own row) | at most 0.1 V | 0.015 V | ff_hot | extracted core | powerdown |
| wake-up from en rising to vout within 1 mV (own row) | at most 5 us | 3.50 us | ss_cold | extracted core | wakeup |
| OTA open-loop margin in 3.0 pF (ota.toml) | at least 55 deg | 62.0 deg | ff_hot, 125 C | extracted ota | ota_loop |
| K6 ratio of the arrays (sc_network.toml) | 0.7346 to 0.7494 | 0.7484 | ff_hot | extracted sc_network | sc_ratio |
| core gain at 500 kHz (biquad.toml) | -3.5 dB to -2.5 dB | -3.091 dB | ff_hot | extracted core | core |
| core attenuation at 3 MHz (biquad.toml) | at least 38 dB | 46.73 dB | ss_cold | extracted core | core |
| output noise, sampled estimate (stretch) | at most 200 uV | 464 uV, missed | ff_hot | extracted ota and sc_network | noise |
| OTA offset sigma, 30 samples (stretch) | at most 3 mV | 2.37 mV | tt | extracted ota | offset |

vout is read at the end of p2 with K2 switched, so integrator 2 holds through p2 and the read
edge sees the bilinear response (doc/read_edge.rst, doc/read_edge_stopband.rst). The settling
rows hold the error that each integrator leaves when its phase ends, read on v1 and on vout with
vin's own path through K2 taken out, in windows that end where the clk source starts each edge
(doc/settling.rst). An OTA with twice its Cc fails settle_v1 at ss_cold (ota_cc_count). The
clock generator gives no overlap for any clk pulse of 3 ns to 12 ns, and a whole phase for
pulses of 8.2 ns or more (doc/clkgen.rst). Every tap ring of the drawn ota and sc_network is
traced on metal to its supply by `make ring-ties`, which .ci/run runs after the layout; signoff
cannot hold that trace as a row, so it stands on the open list with a reason that starts with
"tool:", and the fault ring_via runs it as an own test.

The model takes its phase windows from the clkgen bench at the corner and the capacitance
between its nets from the extracted core. It differs from the transistors by 0.002 dB to
0.003 dB at 500 kHz, 0.050 dB to 0.078 dB at 2 MHz and 0.22 dB to 0.84 dB at 3 MHz, where vout
is 47 dB down (model bench, each corner, same run). On the same 9.2 us record the transistors
took 36.0 s to 38.6 s of CPU time and the model 0.080 s to 0.082 s, 440 to 474 times less
(speedup, same runs). At tt, part of the 3 MHz gap is the short record's start-up residue and
part the switches' on-resistance in OTA 2's loop, which the model leaves out; the rest is not
traced (doc/model.rst). The noise figure is an estimate that adds the kT/C of each switched
group and each OTA's noise in each phase, carried to the read edge; OTA 2's own noise in its
hold phase is the largest term, so the stretch row is missed and stays on the open list
(doc/noise.rst). In power-down v1 stands up to 0.128 V below vss, which is on the open list too
(doc/powerdown.rst).

That .ci/run took 1993 s (33 minutes) of wall time and 3476 s of CPU time (3426 s user, 50 s
system), against 90 minutes on two cores and an aim of 6,000 CPU seconds. Its longest single
run was startup at ff_hot, 161 s, under the 400 s a run (doc/cpu_time.rst). The latest .ci/run,
of commit ff6549a (documents, three entries of the characteristics tool's table of sources
and one row's description changed since f213962), ran the same way, ended SIGNOFF PASS
on all four configurations with the same figures in every row and 299 tests passed, and took
1832 s of wall time and 3177 s of CPU time (3151 s user, 26 s system). The crossings, the
whole filter at ss, 1.62 V, 125 C among them, and the 30-sample mismatch runs outside CI are in
doc/tables/crossings.rst and doc/tables/mismatch_30.rst, and were made on earlier commits
(each table names its commit).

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
| `make ring-ties` | traces every tap ring of the drawn ota and sc_network on metal to its supply |
| `make layout-png`, `make layout-png-ota` | redraw the layout pictures in doc |
| `make crossings` | each block's shortest bench at the five crossings and the whole filter at ss, 1.62 V, 125 C (run with -j5) |
| `make mismatch-30` | corner_gain and offset with 30 samples at tt and ss_cold |
| `make cpu-time` | wall time of each run of the last signoff run of corbi.toml |
| `make cpu-time-gates` | one filter run at ss_cold with tie cells and with testctl's gates |
| `make gmid`, `make ota-recheck`, `make ota-variants` | gm/Id tables, the OTA re-check over Cc, output length and tail current, and its sweep copy |
| `make switch-sweep`, `make buffer-dc` | switch on-resistance and the test buffer's input range |
| `make sc-network` | types out circuit/sc_network.spice from the coefficient script |
| `make model-params` | writes model/nominal.params from the unit counts with an ideal OTA |
| `make model-records CORNER=tt` | the rnm bench at the corner, then the model's frequency response, image response and spectrum (doc/tables/model_tt.rst) |
| `make -j3 plots` | the datasheet's plots from their own runs (doc/tables/plots.rst) |
| `make alias` | the alias bench at the three corners, tones above half the clock rate (doc/tables/alias.rst) |
| `make powerdown-nodes` | every node's range in power-down at each corner (doc/tables/powerdown_nodes.rst) |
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
