* rota_fill with every rail at the corner's supply, and the current that the supplies give it
* written by rota/bench/decks.py from template.toml and cells.toml; do not edit

xdut vss vdd iovss iovdd rota_fill

* SUPPLIES
vvss vss 0 0
vvdd vdd 0 {vdd}
viovss iovss 0 0
viovdd iovdd 0 {vddio}

.control
set wr_singlescale
set wr_vecnames
op
let current_na = (abs(i(vvss)) + abs(i(vvdd)) + abs(i(viovss)) + abs(i(viovdd))) * 1e9
print current_na
.endc
.end
