* stand-in cell whose pad charges through 100 Ohm and discharges through 200 Ohm
* onto 0.5 pF of its own and the load, with 20 fF on c2p and 0.1 mA from vdd.
* The switches turn at 0.6 V, half of vdd at tt.
.subckt rc_stub vss vdd iovss iovdd c2p pad
spull iovdd up c2p vss switch_high
rup up pad 100
spush down iovss vss c2p switch_low
rdown pad down 200
cpad pad iovss 0.5p
cc2p c2p vss 20f
rvdd vdd vss 12k
.model switch_high sw vt=0.6 vh=1e-6 ron=1 roff=1e12
.model switch_low sw vt=-0.6 vh=1e-6 ron=1 roff=1e12
.ends rc_stub
