* 2 uA tag load: constant above 0.2 V, falling to zero at 0 V
.subckt load2u out vss
bload out vss i = {2u}*tanh(25*max(v(out,vss),0))
.ends load2u
