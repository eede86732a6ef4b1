* rota_out2_dfg with c2p low and its pad pulsed to IOVDD with 2 ns edges
* written by rota/bench/decks.py from template.toml and cells.toml; do not edit

xdut vss vdd iovss iovdd c2p pad rota_out2_dfg

* SUPPLIES AND PAD
vvss vss 0 0
vvdd vdd 0 {vdd}
viovss iovss 0 0
viovdd iovdd 0 {vddio}
vc2p c2p 0 0
vpad pad 0 pulse(0 {vddio} 5n 2n 2n 20n 44n)

* NMOS THRESHOLD
xvth_n vth_n_d vth_n_g 0 0 sg13_hv_nmos w=10u l=0.6u ng=1 m=1
vvth_n_d vth_n_d 0 0.1
vvth_n_g vth_n_g 0 0

* PMOS THRESHOLD
xvth_p vth_p_d vth_p_g 0 0 sg13_hv_pmos w=10u l=0.6u ng=1 m=1
vvth_p_d vth_p_d 0 -0.1
vvth_p_g vth_p_g 0 0

.control
set wr_singlescale
set wr_vecnames
dc vvth_n_g 0 2 0.005
wrdata vth_n.txt i(vvth_n_d)
meas dc vth_n_ngspice when i(vvth_n_d)=-1.66667e-06
dc vvth_p_g 0 -2 -0.005
wrdata vth_p.txt i(vvth_p_d)
meas dc vth_p_ngspice when i(vvth_p_d)=1.66667e-06
tran 0.05n 54n 0 0.05n
let gate_n = v(xdut.ntie)
let gate_p = v(xdut.ptie)
let pad_v = v(pad)
let high = v(iovdd)
let low = v(iovss)
wrdata tri.txt pad_v high low gate_n gate_p
meas tran pad_max_ngspice max pad_v
meas tran pad_min_ngspice min pad_v
let drive_n = gate_n - low
meas tran drive_n_max_ngspice max drive_n
let drive_p = high - gate_p
meas tran drive_p_max_ngspice max drive_p
.endc
.end
