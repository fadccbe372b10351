* goslice CI reference deck: a fixed ngspice workload whose CPU time measures the host (bench/refcost.py). A run's
* CPU seconds divided by this deck's are its cost in reference units, which compare across hosts. A 24-stage
* inverter chain of the kit's pfet_01v8_lvt (W 0.42 L 0.5) / nfet_01v8_lvt (W 0.5 L 0.15), as inv_1, at 0.40 V, tt,
* 27 C, driven by a pulse train for 60 us. MODELS: the kit's tt library trimmed to these two FETs
* (goslice.tools.trimmed_models, as every characterization deck).
.include MODELS
.temp 27
.option method=gear reltol=1e-4
.subckt inv a y vdd
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
xn y a 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
.ends
vdd vdd 0 0.4
vin n0 0 pulse(0 0.4 1u 50n 50n 5u 10u)
x0 n0 n1 vdd inv
x1 n1 n2 vdd inv
x2 n2 n3 vdd inv
x3 n3 n4 vdd inv
x4 n4 n5 vdd inv
x5 n5 n6 vdd inv
x6 n6 n7 vdd inv
x7 n7 n8 vdd inv
x8 n8 n9 vdd inv
x9 n9 n10 vdd inv
x10 n10 n11 vdd inv
x11 n11 n12 vdd inv
x12 n12 n13 vdd inv
x13 n13 n14 vdd inv
x14 n14 n15 vdd inv
x15 n15 n16 vdd inv
x16 n16 n17 vdd inv
x17 n17 n18 vdd inv
x18 n18 n19 vdd inv
x19 n19 n20 vdd inv
x20 n20 n21 vdd inv
x21 n21 n22 vdd inv
x22 n22 n23 vdd inv
x23 n23 n24 vdd inv
c24 n24 0 2f
.control
set noaskquit
tran 5n 60u
meas tran tpd trig v(n0) val=0.2 rise=5 targ v(n24) val=0.2 rise=5
.endc
.end
