Made by ``make powerdown-nodes`` (bench powerdown_entry, extracted core, testctl's RTL). Each
cell is a node's least and greatest level in volts from en falling to 40 us later, after 6 us
of normal mode with vin 0.3 V below vcm. clk stops low in the first three columns and high
in the last. The well rows give the highest level of each input pair's drains above the
tail that carries the pair's well.

================================ ================= ================= ================= =================
node                             tt, clk low       ss_cold, clk low  ff_hot, clk low   tt, clk high
================================ ================= ================= ================= =================
vout                             0.525 to 0.903    0.586 to 0.902    0.466 to 0.902    0.570 to 0.899
v1                               -0.055 to 0.311   -0.029 to 0.310   -0.045 to 0.315   -0.128 to 0.312
xcore.x1                         0.345 to 0.601    0.367 to 0.601    0.350 to 0.603    0.142 to 0.601
xcore.x2                         0.212 to 0.601    0.276 to 0.601    0.159 to 0.602    0.247 to 0.601
xcore.xnetwork_left1             0.586 to 0.600    0.585 to 0.600    0.585 to 0.600    0.291 to 0.300
xcore.xnetwork_left2             0.251 to 0.305    0.264 to 0.310    0.222 to 0.300    0.291 to 0.300
xcore.xnetwork_left4             0.587 to 0.600    0.586 to 0.600    0.586 to 0.600    0.570 to 0.899
xcore.xnetwork_left5             0.594 to 0.600    0.596 to 0.600    0.593 to 0.600    -0.128 to 0.312
xcore.xnetwork_left6             0.595 to 0.600    0.596 to 0.600    0.593 to 0.600    0.570 to 0.899
xcore.xnetwork_right14           0.345 to 0.601    0.367 to 0.601    0.350 to 0.603    0.590 to 0.600
xcore.xnetwork_right2            0.520 to 0.590    0.538 to 0.597    0.480 to 0.584    0.247 to 0.601
xcore.xnetwork_right56           0.594 to 0.600    0.596 to 0.600    0.592 to 0.600    0.247 to 0.601
ib1                              0.632 to 1.801    0.348 to 1.622    0.962 to 1.983    0.632 to 1.801
xcore.xota1_tail                 0.412 to 1.191    0.697 to 1.380    0.119 to 0.959    0.245 to 1.191
xcore.xota1_mirror               0.228 to 0.665    0.356 to 0.714    0.058 to 0.605    0.229 to 0.665
xcore.xota1_first                0.154 to 0.714    0.259 to 0.758    0.091 to 0.663    0.034 to 0.714
xcore.xota1_zero                 0.154 to 0.714    0.259 to 0.759    0.091 to 0.663    0.034 to 0.714
ib2                              0.632 to 1.801    0.348 to 1.622    0.962 to 1.983    0.632 to 1.801
xcore.xota2_tail                 0.294 to 1.191    0.612 to 1.380    0.056 to 0.959    0.321 to 1.191
xcore.xota2_mirror               0.233 to 0.665    0.359 to 0.714    0.055 to 0.605    0.231 to 0.665
xcore.xota2_first                0.092 to 0.709    0.242 to 0.753    -0.001 to 0.657   0.137 to 0.709
xcore.xota2_zero                 0.092 to 0.709    0.242 to 0.753    -0.001 to 0.657   0.137 to 0.709
iref                             0.924 to 1.800    0.979 to 1.620    0.866 to 1.925    0.924 to 1.800
xbias.en_b                       -0.001 to 1.805   -0.003 to 1.628   0.000 to 1.984    -0.001 to 1.805
xbias.cascode                    -0.004 to 0.949   -0.004 to 0.969   0.011 to 0.924    -0.004 to 0.949
xbias.gate                       -0.007 to 0.766   -0.007 to 0.804   0.000 to 0.721    -0.007 to 0.766
xbias.ref_drain                  -0.063 to 0.303   -0.064 to 0.271   -0.058 to 0.324   -0.063 to 0.303
xbias.drain1                     -0.063 to 0.302   -0.064 to 0.260   -0.057 to 0.327   -0.063 to 0.302
xbias.drain2                     -0.063 to 0.302   -0.064 to 0.260   -0.057 to 0.327   -0.063 to 0.302
xbias.switched                   0.580 to 0.775    0.516 to 0.684    0.066 to 0.739    0.580 to 0.775
xbias.drain_buf                  -0.059 to 0.014   -0.056 to 0.013   -0.061 to 0.021   -0.059 to 0.014
ib_buf                           1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    1.800 to 1.800
xbuffer.en_b                     1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    1.800 to 1.800
xbuffer.tail                     0.024 to 0.026    0.166 to 0.167    0.010 to 0.013    0.024 to 0.026
xbuffer.mirror                   0.024 to 0.026    0.159 to 0.160    0.011 to 0.013    0.025 to 0.026
xbuffer.gate2                    0.000 to 0.000    0.000 to 0.000    0.000 to 0.000    0.000 to 0.000
xbuffer.comp                     0.000 to 0.000    0.000 to 0.000    0.000 to 0.000    0.000 to 0.000
pad                              0.000 to 0.000    0.000 to 0.000    0.002 to 0.002    0.000 to 0.000
bufin                            0.595 to 0.600    0.597 to 0.600    0.594 to 0.600    0.596 to 0.600
xmux.park                        1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    1.800 to 1.800
xmux.park_a                      1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    1.800 to 1.800
xmux.park_b                      1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    1.800 to 1.800
xmux.sel_v1_b                    1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    1.800 to 1.800
xmux.sel_out_b                   1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    1.800 to 1.800
xmux.sel_vcm_b                   1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    1.800 to 1.800
clk                              0.000 to 0.000    0.000 to 0.000    0.000 to 0.000    1.800 to 1.800
xclock.clk_bar                   1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    0.000 to 0.000
xclock.clk_true                  0.000 to 0.000    0.000 to 0.000    0.000 to 0.000    1.800 to 1.800
xclock.raw1                      0.000 to 0.000    0.000 to 0.000    0.000 to 0.000    1.800 to 1.800
xclock.raw2                      1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    0.000 to 0.000
xclock.stack1                    1.655 to 1.789    1.688 to 1.695    1.772 to 1.772    1.800 to 1.800
xclock.stack2                    1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    1.655 to 1.802
xclock.hold1                     1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    0.000 to 0.000
xclock.hold2                     0.000 to 0.000    0.000 to 0.000    0.000 to 0.000    1.800 to 1.800
xclock.late1                     0.000 to 0.000    0.000 to 0.000    0.001 to 0.001    1.800 to 1.800
xclock.late2                     1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    0.000 to 0.000
p1                               0.000 to 0.000    0.000 to 0.000    0.000 to 0.000    1.798 to 1.800
p1b                              1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    -0.001 to 0.000
p1e                              0.000 to 0.000    0.000 to 0.000    0.000 to 0.000    1.799 to 1.800
p2                               1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    0.000 to 0.000
p2b                              0.000 to 0.000    0.000 to 0.000    0.000 to 0.000    1.800 to 1.800
p2e                              1.800 to 1.800    1.620 to 1.620    1.980 to 1.980    0.000 to 0.000
sel_v1                           0.000 to 0.000    0.000 to 0.000    0.000 to 0.000    0.000 to 0.000
sel_out                          0.000 to 0.000    0.000 to 0.000    0.000 to 0.000    0.000 to 0.000
sel_vcm                          0.000 to 0.000    0.000 to 0.000    0.000 to 0.000    0.000 to 0.000
buf_en                           0.000 to 0.000    0.000 to 0.000    0.000 to 0.000    0.000 to 0.000
well ota1_first                  -0.258            -0.438            -0.029            -0.212
well ota1_mirror                 -0.183            -0.341            -0.045            -0.017
well ota2_first                  -0.202            -0.370            -0.057            -0.184
well ota2_mirror                 -0.061            -0.253            -0.002            -0.090
well buffer_gate2                -0.024            -0.166            -0.010            -0.024
well buffer_mirror               0.001             -0.007            0.001             0.001
================================ ================= ================= ================= =================
