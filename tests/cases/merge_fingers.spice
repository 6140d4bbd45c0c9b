* merge_fingers test netlist, written here
.subckt cell vin gate vout vq out2 vss
X0 vq gate vout vq sg13_hv_pmos ad=1.1p pd=6u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X1 vout gate vq vq sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X2 vq gate vout vq sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X3 out2 gate vq vq sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X4 vq gate vout vq sg13_hv_pmos ad=1.9p pd=10.76u as=1.9p ps=10.76u w=10u l=0.5u pre_layout=0
X5 vin vf vq vss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.6u pre_layout=0
X6 vq vf vin vss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=30u l=0.6u ng=2 pre_layout=0
X7 vq gate vout vq sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X8 vf vss cap_cmim l=57u w=57u
X9 vout gate vq vq sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X10 vout gate vq vq sg13_hv_pmos ad=0.95p pd=5.38u as=1.1p ps=6u w=5u l=0.5u pre_layout=0
C0 vout vss 1.5f
.ends cell
