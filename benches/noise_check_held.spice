* the held leaves of the noise estimate with a white noise source in series with each ota's inp
* each source is copied by a unity vcvs from nref1 or nref2, so it loads nothing; the deck puts a
* resistor there (rinject1, rinject2) for the estimate or an ac source for the sizing run, and
* noise_check.sp drives the same vcvs from trrandom, since devices are silent in a transient
* phase1 = 1 holds p1, 0 holds p2; the test mux stays open

vdd vdd 0 {vdd}
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100
rin vcm_source vin 1k
xref iref vdd 0 iref_source
xbias iref vdd 0 ib1 ib2 ib_buf vdd 0 bias

vp1 p1 0 {vdd*phase1}
vp1b p1b 0 {vdd*(1-phase1)}
vp1e p1e 0 {vdd*phase1}
vp2 p2 0 {vdd*(1-phase1)}
vp2b p2b 0 {vdd*phase1}
vp2e p2e 0 {vdd*(1-phase1)}

einject1 inject1 vcm nref1 0 1
einject2 inject2 vcm nref2 0 1

xnet vin vcm x1 v1 x2 vout p1 p1b p1e p2 p2b p2e vdd 0 sc_network
xota1 inject1 x1 v1 ib1 vdd 0 ota
xota2 inject2 x2 vout ib2 vdd 0 ota
cw_x1 x1 0 5f
cw_x2 x2 0 5f
cw_v1 v1 0 25f
cw_vout vout 0 25f

xadc vout vcm_source track track_bar reset vdd 0 adc_sampler
vtrack track 0 {vdd*(1-phase1)}
vtrack_bar track_bar 0 {vdd*phase1}
vreset reset 0 {vdd*phase1}

ldc1 v1 x1 1e9
ldc2 vout x2 1e9
