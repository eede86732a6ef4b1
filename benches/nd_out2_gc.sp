* ND-mode ESD stress of rota_out2_gc, pad ramped to -8 V under grounded iovdd, other rails floating
* written by rota/bench/decks.py from template.toml and cells.toml; do not edit

xdut vss vdd iovss iovdd c2p pad rota_out2_gc

* STRESS
viovdd iovdd 0 0
vpad pad 0 pwl(0 0 10n -8 300n -8)
rvss vss 0 1g
rvdd vdd 0 1g
riovss iovss 0 1g
rc2p c2p 0 1g

* STEP CEILING OF 0.05 NS TO 25 NS
vfine fine 0 pulse(0 1 0 0.05n 0.05n 0.05n 0.15n 167)
rfine fine 0 1k

* PMOS THRESHOLD
xvth_p vth_p_d vth_p_g 0 0 sg13_hv_pmos w=10u l=0.6u ng=1 m=1
vvth_p_d vth_p_d 0 -0.1
vvth_p_g vth_p_g 0 0

* NMOS BREAKDOWN
xbv_n bv_n_d 0 0 0 sg13_hv_nmos w=10u l=0.6u ng=1 m=1
vbv_n_d bv_n_d 0 0

* PMOS BREAKDOWN
xbv_p bv_p_d 0 0 0 sg13_hv_pmos w=10u l=0.6u ng=1 m=1
vbv_p_d bv_p_d 0 0

.control
set wr_singlescale
set wr_vecnames
dc vvth_p_g 0 -2 -0.005
wrdata vth_p.txt i(vvth_p_d)
meas dc vth_p_ngspice when i(vvth_p_d)=1.66667e-06
dc vbv_n_d 0 15 0.01
wrdata bv_n.txt i(vbv_n_d)
meas dc bv_n_ngspice when i(vbv_n_d)=-1e-08
dc vbv_p_d 0 -15 -0.01
wrdata bv_p.txt i(vbv_p_d)
meas dc bv_p_ngspice when i(vbv_p_d)=1e-08
tran 0.05n 300n 0 0.5n uic
let gate = v(xdut.ptie)
let rail = v(iovdd)
let pad = v(pad)
wrdata esd.txt gate rail pad
let drive = rail - gate
meas tran drive_max_ngspice max drive
.endc
.end
