* Tian loop probe between PBA and PB
vtian pb pba dc 0 ac 1
itian pb 0 dc 0 ac 0

* The op comes from a power-on transient, as Newton's guess can land on another state. Its
* small-signal terms belong to the last time step, so meegap.poweron replaces this optran line.
.control
set filetype=binary
* A failed op ends the run here, since every analysis after it would repeat the whole fallback.
set strict_errorhandling
save v(vref) v(pb) v(vdd) i(vtian)
optran 0 0 0 500n 60u 0
op
write loop_op.raw v(vref) v(pb) v(vdd)
ac dec 50 0.1 1g
write tian_v.raw v(pb) i(vtian)
alter vtian acmag=0
alter itian acmag=1
ac dec 50 0.1 1g
write tian_i.raw v(pb) i(vtian)
alter vtian acmag=1
alter itian acmag=0
.endc
