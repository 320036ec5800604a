* lumped inductor models of the vco macro

* tank inductor, 2.0 nH differential with centre tap, Q 10 at 2.44 GHz
* rs and rp each carry half the loss, so Q peaks at q where omega l rs = rp / omega l
.subckt ind_tank p n ct
.param ltot=2.0n q=10 f0=2.44g
.param rs='2*3.141592654*f0*ltot/(2*q)' rp='2*q*2*3.141592654*f0*ltot'
lp p pm 'ltot/2'
rsp pm ct 'rs/2'
ln n nm 'ltot/2'
rsn nm ct 'rs/2'
rpar p n 'rp'
.ends ind_tank

* emitter inductor of the tail, 5.0 nH, Q 5 at 4.88 GHz
* rs is also its dc resistance (15.3 ohm), which the replica resistor of bias_dac counts
.subckt ind_rid a b
.param l=5.0n q=5 f0=4.88g
.param rs='2*3.141592654*f0*l/(2*q)' rp='2*q*2*3.141592654*f0*l'
l1 a m 'l'
rs1 m b 'rs'
rpar a b 'rp'
.ends ind_rid
