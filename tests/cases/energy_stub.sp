* stand-in cell with 1 pF on pad, 20 fF on c2p and 0.1 mA from vdd
.subckt energy_stub vss vdd iovss iovdd c2p pad
spull iovdd pad c2p vss switch_high
spush pad iovss vss c2p switch_low
cpad pad iovss 1p
cc2p c2p vss 20f
rvdd vdd vss 12k
.model switch_high sw vt=0.6 vh=0.05 ron=200 roff=1e12
.model switch_low sw vt=-0.6 vh=0.05 ron=200 roff=1e12
.ends energy_stub
