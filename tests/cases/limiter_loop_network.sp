* Three loops of known gain for the limiter phase margin: T = gain/((1+s/p1)(1+s/p2)) behind 1 ohm.
* rail is the closed loop and open the same impedance with the loop removed, as in the bench.

.param gain1=1000 gain2=1000 gain3=1000
.param pole1_1=10 pole1_2=10 pole1_3=10
.param pole2_1=100k pole2_2=10k pole2_3=30k

.subckt known_loop rail open vss gain=1 pole1=1 pole2=1
iac vss rail dc 0 ac 1
iaco vss open dc 0 ac 1
ropen open vss 1
rrail rail vss 1
efirst a vss rail vss {gain}
rfirst a b 1
cfirst b vss {1/(6.283185307*pole1)}
esecond c vss b vss 1
rsecond c d 1
csecond d vss {1/(6.283185307*pole2)}
gloop rail vss d vss 1
.ends known_loop

xcase1 rail1 open1 0 known_loop gain={gain1} pole1={pole1_1} pole2={pole2_1}
xcase2 rail2 open2 0 known_loop gain={gain2} pole1={pole1_2} pole2={pole2_2}
xcase3 rail3 open3 0 known_loop gain={gain3} pole1={pole1_3} pole2={pole2_3}
