* rota_out2_gc sinking at VOL 0.4 V with c2p low and sourcing at VOH 2.4 V with c2p high
* written by rota/bench/decks.py from template.toml and cells.toml; do not edit

xdut vss vdd iovss iovdd low pad_sink rota_out2_gc
xsource vss vdd iovss iovdd vdd pad_source rota_out2_gc

* SUPPLIES AND PADS
vvss vss 0 0
vvdd vdd 0 {vdd}
viovss iovss 0 0
viovdd iovdd 0 {vddio}
vlow low 0 0
vsink pad_sink 0 0.4
vsource pad_source 0 2.4

.control
set wr_singlescale
set wr_vecnames
op
let iol_ma = -i(vsink) * 1000
let ioh_ma = i(vsource) * 1000
print iol_ma ioh_ma
.endc
.end
