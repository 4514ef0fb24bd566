* ----------------------------------------------------------------------------
* sensor.spice           Bench bridge, reference and bias sources
* ----------------------------------------------------------------------------
* Every deck defines vsigp and vsign, the signal in series with the lower
* arms, so that v(inp) - v(inn) = (vsigp - vsign) / 2.

* supplies
vdd   vdd   0     {vdd}
vgb   gb    0     0
vex   ex    gb    {vdd}

* bridge, four 1 kOhm arms
rarm1 ex    inp   1k
rarm2 inp   sigp  1k
rarm3 ex    inn   1k
rarm4 inn   sign  1k

* reference through 100 Ohm
vrefs refs  0     {vref}
rrefs refs  ref   100

* bias current returned to vdd
ibs   vdd   ib    {ibias}
rbs   vdd   ib    100meg

* load
cload out   0     5p
