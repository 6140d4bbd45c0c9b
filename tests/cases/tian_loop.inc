* Loop of known gain for the Tian probe tests
* T = a0 rin/(rin + rout) / ((1 + jf/f1) (1 + jf/f2) (1 + jf/f3))

* Forward path from fb: inverting gain and three buffered poles
rin fb 0 {rin}
einv n1 0 fb 0 {-a0}
r1 n1 p1 1k
c1 p1 0 {1/(6.283185307179586*1e3*f1)}
ebuf1 n2 0 p1 0 1
r2 n2 p2 1k
c2 p2 0 {1/(6.283185307179586*1e3*f2)}
ebuf2 n3 0 p2 0 1
r3 n3 p3 1k
c3 p3 0 {1/(6.283185307179586*1e3*f3)}
ebuf3 n4 0 p3 0 1
rout n4 fb_div {rout}

* Regulating operating point for the script's check
vout vout 0 1.2
vref vref 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo state 2m
op
let ss = 1.5
let iin = 2.16e-3
let iout = 2e-3
let iload = 2e-3
echo "loads = 1" > loads.txt
print vout vref ss iin iout iload > op_2m.txt
ac dec 50 1 1g
wrdata tian_2m_v.txt v(fb_div) v(fb) i(vtian)
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 50 1 1g
wrdata tian_2m_i.txt v(fb_div) v(fb) i(vtian)
.endc
