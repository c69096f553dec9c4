* two-pole loop whose phase never reaches -180 degrees, second pole rising with the load
.subckt toy inj vreg fb rst
g1 0 n1 inj fb 1e-3
r1 n1 0 1e6
c1 n1 0 15.915494e-9
bg2 0 n2 i = v(n1)*(-v(vreg))*5e-6
bl2 n2 0 i = v(n2)*(-v(vreg))*5e-6
c2 n2 0 7.957747e-12
g3 0 fb n2 0 1e-3
r3 fb 0 1e3
.ends
vinj 0 inj dc 0 ac 1
xl inj vreg fb rst toy
vhigh high 0 dc 1
rrst rst 0 1k
rrst_high rst high 1e12
iload vreg 0 dc 0.2u
rload vreg 0 1e6
