gm/Id characterisation of nfet_01v8 and pfet_01v8_lvt

* every device is 10 um wide at |vds| = 0.6 V with its body on its source
vdrain_n dn 0 0.6
vgate_n gn 0 0
vdrain_p dp 0 -0.6
egate_p gp 0 gn 0 -1

xn015 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn050 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn100 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn200 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn400 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

xp035 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp050 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp100 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp200 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp400 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set wr_singlescale
set wr_vecnames

save @m.xn015.msky130_fd_pr__nfet_01v8[id] @m.xn015.msky130_fd_pr__nfet_01v8[gm] @m.xn015.msky130_fd_pr__nfet_01v8[gds] @m.xn015.msky130_fd_pr__nfet_01v8[cgg] @m.xn015.msky130_fd_pr__nfet_01v8[cgso] @m.xn015.msky130_fd_pr__nfet_01v8[cgdo]
save @m.xn050.msky130_fd_pr__nfet_01v8[id] @m.xn050.msky130_fd_pr__nfet_01v8[gm] @m.xn050.msky130_fd_pr__nfet_01v8[gds] @m.xn050.msky130_fd_pr__nfet_01v8[cgg] @m.xn050.msky130_fd_pr__nfet_01v8[cgso] @m.xn050.msky130_fd_pr__nfet_01v8[cgdo]
save @m.xn100.msky130_fd_pr__nfet_01v8[id] @m.xn100.msky130_fd_pr__nfet_01v8[gm] @m.xn100.msky130_fd_pr__nfet_01v8[gds] @m.xn100.msky130_fd_pr__nfet_01v8[cgg] @m.xn100.msky130_fd_pr__nfet_01v8[cgso] @m.xn100.msky130_fd_pr__nfet_01v8[cgdo]
save @m.xn200.msky130_fd_pr__nfet_01v8[id] @m.xn200.msky130_fd_pr__nfet_01v8[gm] @m.xn200.msky130_fd_pr__nfet_01v8[gds] @m.xn200.msky130_fd_pr__nfet_01v8[cgg] @m.xn200.msky130_fd_pr__nfet_01v8[cgso] @m.xn200.msky130_fd_pr__nfet_01v8[cgdo]
save @m.xn400.msky130_fd_pr__nfet_01v8[id] @m.xn400.msky130_fd_pr__nfet_01v8[gm] @m.xn400.msky130_fd_pr__nfet_01v8[gds] @m.xn400.msky130_fd_pr__nfet_01v8[cgg] @m.xn400.msky130_fd_pr__nfet_01v8[cgso] @m.xn400.msky130_fd_pr__nfet_01v8[cgdo]
save @m.xp035.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[cgdo]
save @m.xp050.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[cgdo]
save @m.xp100.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[cgdo]
save @m.xp200.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[cgdo]
save @m.xp400.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[cgdo]
dc vgate_n 0.1 1.2 0.005

* one file a device, columns vgs id gm gds cgg cgso cgdo
wrdata gmid_nfet_01v8_l015.txt @m.xn015.msky130_fd_pr__nfet_01v8[id] @m.xn015.msky130_fd_pr__nfet_01v8[gm] @m.xn015.msky130_fd_pr__nfet_01v8[gds] @m.xn015.msky130_fd_pr__nfet_01v8[cgg] @m.xn015.msky130_fd_pr__nfet_01v8[cgso] @m.xn015.msky130_fd_pr__nfet_01v8[cgdo]
wrdata gmid_nfet_01v8_l050.txt @m.xn050.msky130_fd_pr__nfet_01v8[id] @m.xn050.msky130_fd_pr__nfet_01v8[gm] @m.xn050.msky130_fd_pr__nfet_01v8[gds] @m.xn050.msky130_fd_pr__nfet_01v8[cgg] @m.xn050.msky130_fd_pr__nfet_01v8[cgso] @m.xn050.msky130_fd_pr__nfet_01v8[cgdo]
wrdata gmid_nfet_01v8_l100.txt @m.xn100.msky130_fd_pr__nfet_01v8[id] @m.xn100.msky130_fd_pr__nfet_01v8[gm] @m.xn100.msky130_fd_pr__nfet_01v8[gds] @m.xn100.msky130_fd_pr__nfet_01v8[cgg] @m.xn100.msky130_fd_pr__nfet_01v8[cgso] @m.xn100.msky130_fd_pr__nfet_01v8[cgdo]
wrdata gmid_nfet_01v8_l200.txt @m.xn200.msky130_fd_pr__nfet_01v8[id] @m.xn200.msky130_fd_pr__nfet_01v8[gm] @m.xn200.msky130_fd_pr__nfet_01v8[gds] @m.xn200.msky130_fd_pr__nfet_01v8[cgg] @m.xn200.msky130_fd_pr__nfet_01v8[cgso] @m.xn200.msky130_fd_pr__nfet_01v8[cgdo]
wrdata gmid_nfet_01v8_l400.txt @m.xn400.msky130_fd_pr__nfet_01v8[id] @m.xn400.msky130_fd_pr__nfet_01v8[gm] @m.xn400.msky130_fd_pr__nfet_01v8[gds] @m.xn400.msky130_fd_pr__nfet_01v8[cgg] @m.xn400.msky130_fd_pr__nfet_01v8[cgso] @m.xn400.msky130_fd_pr__nfet_01v8[cgdo]
wrdata gmid_pfet_01v8_lvt_l035.txt @m.xp035.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xp035.msky130_fd_pr__pfet_01v8_lvt[cgdo]
wrdata gmid_pfet_01v8_lvt_l050.txt @m.xp050.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xp050.msky130_fd_pr__pfet_01v8_lvt[cgdo]
wrdata gmid_pfet_01v8_lvt_l100.txt @m.xp100.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xp100.msky130_fd_pr__pfet_01v8_lvt[cgdo]
wrdata gmid_pfet_01v8_lvt_l200.txt @m.xp200.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xp200.msky130_fd_pr__pfet_01v8_lvt[cgdo]
wrdata gmid_pfet_01v8_lvt_l400.txt @m.xp400.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xp400.msky130_fd_pr__pfet_01v8_lvt[cgdo]

let points = length(@m.xn100.msky130_fd_pr__nfet_01v8[gm])
echo "gmid_points = $&points"
.endc
.end
