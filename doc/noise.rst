Output noise
============

The output noise of CORBI is the noise of vout as the ADC samples it, where clk starts to rise at
the end of p2. ngspice has no periodic noise analysis and its devices are silent in a transient,
so the figure is an estimate, built from kT/C and from .noise of the held circuit. The bench
noise prints it as ``out_noise_uvrms`` and says in its log that it is an estimate.

Method
------

Two kinds of source are counted. Each switched capacitor group leaves kT/C on its capacitors
whenever its switches open. K1 and K4 share their right plate, so they are taken together as
one charge of variance kT (C1 + C4) per phase, and K5 and K6 likewise. Each of these groups is
sampled once in each phase, so it puts a charge of variance 2 kT C into its integrator each
clock period. K2 floats through p2 and is sampled once a cycle, as p1e opens. It keeps a charge
of variance kT C2 and returns it in the next p1, so integrator 2 receives the difference of two
successive samples. Each OTA adds its own noise at its inverting input (x1 or x2) in each phase. That noise
is taken from .noise of the leaves held in the phase, as in the stability bench, integrated
from 10 Hz to 1 GHz. Only the devices of the OTA and the bias block count, because the switches'
share is already in kT/C. Its variance is then the sampled variance at the end of that phase,
since the integration covers the OTA's closed-loop bandwidth in that phase's load.

Each source enters the charge equations of the two integrators at its own point. Integrator 1
(v1) integrates in p2 and integrator 2 (vout) in p1 and holds in p2. K2 joins x2 in p1 alone,
where it passes the change of vin since the last p1 and also keeps the x2 noise of the moment
until the next p1. The equations include a parasitic capacitance on x1 and on x2, which is
found from the ratio of an OTA's output noise to its input noise in its hold phase, where only
the feedback capacitor sits on the inverting input. tools/noise_estimate.tcl runs the
equations for a unit impulse of each source and sums the squares of vout at the read edges.
By Parseval's theorem, this sum is the integral of the squared transfer over the first Nyquist
band, so each source's output variance is its sampled variance times that sum. The same
equations, driven by a continuous vin, give the coefficient script's response at the read edge
to within 0.001 dB, which a test holds.

The OTA terms are treated as white from one sample to the next, which is not exact for their
1/f part. That part is about a tenth of their power (73 uV of the 229 uV of OTA2 in p2 at tt).

Results
-------

The noise bench on the extracted ota and sc_network, with the other blocks on their
schematics, gives the following (bench noise at tt, ss_cold and ff_hot, commit 9c0215d).
Each source is its share at vout in uVrms.

.. list-table::
   :header-rows: 1

   * - source
     - tt
     - ss_cold
     - ff_hot
   * - kT/C of K1 and K4
     - 71.4
     - 58.5
     - 88.8
   * - kT/C of K5 and K6
     - 56.4
     - 46.2
     - 70.1
   * - OTA1 in p1 (hold)
     - 149.6
     - 132.1
     - 175.8
   * - OTA1 in p2 (integrating)
     - 165.9
     - 176.6
     - 181.1
   * - OTA2 in p1 (integrating)
     - 132.4
     - 120.6
     - 152.0
   * - OTA2 in p2 (hold, read edge)
     - 277.3
     - 236.4
     - 332.2
   * - total
     - 390.7
     - 353.1
     - 458.2

The stretch row output noise (at most 200 uVrms) is missed at every corner, by a factor of
about 2. The capacitors' kT/C alone comes to 91 uV at tt, within the plan's budget of 160 uV.
The OTAs' share is 380 uV at tt, against a planned 120 uV. It is set by each OTA's wideband
input noise over a closed-loop bandwidth of several tens of megahertz, and OTA2's noise in its
hold phase reaches vout directly at the read edge, with no filtering by the loop. On the
schematic the estimate at tt is 453 uV. The extracted netlist puts more capacitance on x1 and
x2 (258 fF and 338 fF, against 135 fF and 133 fF on the schematic), and the difference was not
traced further.

In OTA2's input noise in the hold phase at tt (schematic), the NMOS mirror load gives 185 uV,
the second-stage driver 105 uV, the input pair 103 uV, the nulling resistor 79 uV and the
second-stage current source 64 uV. The mirror runs at gm/Id 16.5 against the pair's 11.8, so
its current noise is referred to the input with a gain above 1. No design change for noise was
made here.

The held-phase estimate that this replaces added each OTA's output noise in the two held
phases, integrated to 1 GHz, and read 367 uV to 508 uV.

With K2 switched (its gate from vin onto left2 in p1, its top plate floating through p2), the
noise bench at tt reads as follows, beside the tt column above. ss_cold and ff_hot were not
rerun.

.. list-table:: Switched K2 (noise, tt, extracted ota and sc_network)
   :header-rows: 1

   * - source
     - K2 unswitched
     - K2 switched
   * - kT/C of K1 and K4
     - 71.4
     - 71.4
   * - kT/C of K5 and K6
     - 56.4
     - 56.4
   * - kT/C of K2
     -
     - 7.3
   * - OTA1 in p1 (hold)
     - 149.6
     - 148.6
   * - OTA1 in p2 (integrating)
     - 165.9
     - 167.0
   * - OTA2 in p1 (integrating)
     - 132.4
     - 135.8
   * - OTA2 in p2 (hold, read edge)
     - 277.3
     - 276.6
   * - total
     - 390.7
     - 391.5

OTA2's noise in p1 rises because K2 keeps the x2 noise at the end of p1 through the hold phase.

Cross-check by transient
------------------------

``make noise-check`` compares the estimate with a transient, on the schematic at tt. The bench
noise_check runs the clocked leaves (sc_network, two ota, bias, clkgen and the ADC load) for
30 us, with a gaussian trrandom source of 1 ns steps in series with each OTA's non-inverting
input through a unity-gain VCVS, and ngspice's fixed seed makes the run repeatable. vout is read
at 200 read edges from 5 us. The bench noise_check_held gives the estimate for the same two
sources: the held leaves carry a resistor in the place of each trrandom source, and only those
resistors count. kT/C is left out of both, since the transient has no switch noise.

Each source is sized to its own OTA's input noise. The bench noise_sources runs .noise of the
held leaves with each OTA in its hold phase (OTA 1 in p1, OTA 2 in p2), takes the devices of that
OTA and the bias block, as the estimate does, removes each device's 1/f part and refers the rest
to the injected source. The thermal rest is read at 1 MHz, below each loop's bandwidth (the gain
from the source to x1 or x2 is above 0.99 there). The full input noise has no flat band below
that bandwidth, since its 1/f part is still as large as the thermal part at 1 MHz (table below). A sweep of the same
.noise from 10 kHz to 300 MHz, outside the bench, put the thermal rest within 0.5 % of its 1 MHz
value from 10 kHz to 3 MHz. ``make noise-check`` passes the two densities as en1 and en2 to both
benches. noise_check sets each trrandom sigma to en / sqrt(2 ts), and noise_check_held sets each
resistor to en^2 / 4kT at 27 C.

.. list-table:: Source sizes (noise_sources, tt, schematic)
   :header-rows: 1

   * - source
     - thermal density
     - 1/f part at 1 MHz
     - resistor
   * - OTA 1, held in p1
     - 20.44 nV/rtHz
     - 21.64 nV/rtHz
     - 25.21 kohm
   * - OTA 2, held in p2
     - 20.44 nV/rtHz
     - 21.64 nV/rtHz
     - 25.21 kohm

The two OTAs are the same cell on the same bias, so their figures agree to within 0.01 %.

.. list-table::
   :header-rows: 1

   * - run
     - output noise
   * - estimate for the two sources (noise_check_held, tt, schematic)
     - 289.1 uVrms
   * - transient, 200 read edges (noise_check, tt, schematic)
     - 259.4 uVrms

The transient reads 10 % below the estimate. The estimate takes each source as white to 1 GHz,
whereas a source held for 1 ns steps has a density that falls as sinc^2(f ts), to 0.41 at
500 MHz, and the noise at x1 and x2 reaches far beyond 100 MHz. When the spectra of
noise_check_held at x1 and x2 are weighted by sinc^2(f ts) before they are integrated, the
estimate becomes 260.9 uV, within 0.6 % of the transient. This weighting was computed once, outside
the benches, from the same deck at tt on the schematic. The real OTA noise has no such roll-off,
so the noise bench keeps its white integration.

The rms of the 200 read edges has a statistical spread of about 7 %, since neighbouring samples
are correlated (0.45 at one clock period in this run). The transient checks neither kT/C nor the
split of each OTA's own noise between its devices. It was run once, at tt on the schematic
(commit 8e35928), in 9 minutes of wall time on a shared machine. The first version of the check,
with a 10 kohm source at each OTA (12.9 nV/rtHz), read 175.0 uV in the transient against 182.1 uV
estimated (commit 9c0215d), or 164.3 uV with the same weighting.
