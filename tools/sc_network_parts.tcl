# parts of sc_network, read by the netlist script and the layout script

namespace eval network {
    # name, unit count key, top plate, bottom plate
    variable arrays {
        ca CA x1 v1
        cb CB x2 vout
        k1 N1 right14 left1
        k4 N4 right14 left4
        k2 N2 right2 left2
        k5 N5 right56 left5
        k6 N6 right56 left6
    }

    # comment lines and switches: name drain gate source body model w l
    variable switches {
        {* sampling in p1, vin and vout onto k1 and k4}
        {* 8 um devices keep ron*c near 1 ns on the 9-unit arrays at ss, 1.62 V, -40 C}
        {xk1_tn vin p1 left1 vss sky130_fd_pr__nfet_01v8_lvt 8 0.15}
        {xk1_tp vin p1b left1 vdd sky130_fd_pr__pfet_01v8_lvt 8 0.35}
        {xk4_tn vout p1 left4 vss sky130_fd_pr__nfet_01v8_lvt 8 0.15}
        {xk4_tp vout p1b left4 vdd sky130_fd_pr__pfet_01v8_lvt 8 0.35}
        {* right plates open on p1e first, so the gate charge of the lvt pairs is not sampled}
        {xk14_vcm right14 p1e vcm vss sky130_fd_pr__nfet_01v8 4 0.15}
        {}
        {* transfer into integrator 1 in p2}
        {* 4 um at the 18-unit node is well under 1 ns with vgs near 1 V}
        {xk14_x1 right14 p2e x1 vss sky130_fd_pr__nfet_01v8 4 0.15}
        {xk1_vcm left1 p2e vcm vss sky130_fd_pr__nfet_01v8 2 0.15}
        {xk4_vcm left4 p2e vcm vss sky130_fd_pr__nfet_01v8 2 0.15}
        {}
        {* coupling and damping into integrator 2 in p1}
        {* 20 um pairs hold ron*c under 2 ns on the 28 and 29-unit arrays at every corner}
        {xk5_tn v1 p1 left5 vss sky130_fd_pr__nfet_01v8_lvt 20 0.15}
        {xk5_tp v1 p1b left5 vdd sky130_fd_pr__pfet_01v8_lvt 24 0.35}
        {xk6_tn vout p1 left6 vss sky130_fd_pr__nfet_01v8_lvt 20 0.15}
        {xk6_tp vout p1b left6 vdd sky130_fd_pr__pfet_01v8_lvt 24 0.35}
        {* 8 um on the 57-unit node sits inside the loop of integrator 2, so its ron adds little phase}
        {xk56_x2 right56 p1e x2 vss sky130_fd_pr__nfet_01v8 8 0.15}
        {}
        {* input difference into integrator 2 in p1, k2 floating through p2}
        {* 4 um gates keep ron*c under 1 ns on the 2-unit array at every corner}
        {xk2_tn vin p1 left2 vss sky130_fd_pr__nfet_01v8_lvt 4 0.15}
        {xk2_tp vin p1b left2 vdd sky130_fd_pr__pfet_01v8_lvt 4 0.35}
        {* right2 opens on p1e before the vin gate, so k2 keeps the charge of vin at that instant}
        {xk2_x2 right2 p1e x2 vss sky130_fd_pr__nfet_01v8 4 0.15}
        {}
        {* reset of k5 and k6 in p2}
        {xk56_vcm right56 p2e vcm vss sky130_fd_pr__nfet_01v8 4 0.15}
        {xk5_vcm left5 p2e vcm vss sky130_fd_pr__nfet_01v8 4 0.15}
        {xk6_vcm left6 p2e vcm vss sky130_fd_pr__nfet_01v8 4 0.15}
    }
}

# devices alone, without the comment lines
proc network::devices {} {
    variable switches
    set result {}
    foreach entry $switches {
        if {[llength $entry] == 8 && [string index $entry 0] ne "*"} {
            lappend result $entry
        }
    }
    return $result
}
