* testctl's synthesised gate netlist, for the benches that run it on transistors
* At ngspice's default reltol of 1e-3 the kit's flip-flops can change state with a steady clock
* and steady data, most likely in a time step that the step control accepts because the charge
* on a latch's small internal nodes stays under its tolerance (doc/testctl_flop_upset.rst).
* 3e-4 still let them flip at ss_cold and ff_hot; 1e-4 holds them at every corner, and bench
* testctl_alone checks the sequence on the gates at every corner. It costs CPU time: the chip
* bench takes about 3.6 times as long as at the default (doc/cpu_time.rst).
.option reltol=1e-4
.include build/logic/testctl.spice
