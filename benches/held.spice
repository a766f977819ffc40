* the leaves of corbi with the clock held in one phase
* phase1 = 1 holds p1, 0 holds p2; tap 0 leaves the test mux open, 1 closes it on v1, 2 on vout
* each ota is in unity gain at dc through a bench-only inductor, so the held network has an operating point
* the loop probes of ota_stb sit between x1, x2 and the ota inputs inn1, inn2; a deck without them ties the pairs

vdd vdd 0 {vdd}
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 100
rin vcm_source vin 1k
xref iref vdd 0 iref_source
xbias iref vdd buf_en ib1 ib2 ib_buf vdd 0 bias

vp1 p1 0 {vdd*phase1}
vp1b p1b 0 {vdd*(1-phase1)}
vp1e p1e 0 {vdd*phase1}
vp2 p2 0 {vdd*(1-phase1)}
vp2b p2b 0 {vdd*phase1}
vp2e p2e 0 {vdd*(1-phase1)}

vsel1 sel_v1 0 {vdd*(tap==1)}
vsel2 sel_out 0 {vdd*(tap==2)}
vsel3 sel_vcm 0 0
vbufen buf_en 0 {vdd*(tap>0)}

xnet vin vcm x1 v1 x2 vout p1 p1b p1e p2 p2b p2e vdd 0 sc_network
xota1 vcm inn1 v1 ib1 vdd 0 ota
xota2 vcm inn2 vout ib2 vdd 0 ota
xmux v1 vout vcm bufin sel_v1 sel_out sel_vcm vdd 0 testmux
xbuf bufin pad pad buf_en ib_buf vdd 0 testbuf
cpad pad 0 20p
rpad pad 0 1meg

* the adc's switches follow the held phase, so the adc tracks vout in held p2 and rests on its reference in held p1
xadc vout vcm_source track track_bar reset vdd 0 adc_sampler
vtrack track 0 {vdd*(1-phase1)}
vtrack_bar track_bar 0 {vdd*phase1}
vreset reset 0 {vdd*phase1}

ldc1 v1 inn1 1e9
ldc2 vout inn2 1e9
