* Vth and BV of the hv output fingers, for the ESD ramp of the plan
* written by rota/bench/decks.py from template.toml and cells.toml; do not edit

* NMOS THRESHOLD
xvth_n vth_n_d vth_n_g 0 0 sg13_hv_nmos w=10u l=0.6u ng=1 m=1
vvth_n_d vth_n_d 0 0.1
vvth_n_g vth_n_g 0 0

* PMOS THRESHOLD
xvth_p vth_p_d vth_p_g 0 0 sg13_hv_pmos w=10u l=0.6u ng=1 m=1
vvth_p_d vth_p_d 0 -0.1
vvth_p_g vth_p_g 0 0

* NMOS BREAKDOWN, GATE SOURCE AND BULK AT 0 V
xbv_n bv_n_d 0 0 0 sg13_hv_nmos w=10u l=0.6u ng=1 m=1
vbv_n_d bv_n_d 0 0

* PMOS BREAKDOWN, GATE SOURCE AND BULK AT 0 V
xbv_p bv_p_d 0 0 0 sg13_hv_pmos w=10u l=0.6u ng=1 m=1
vbv_p_d bv_p_d 0 0

.control
set wr_singlescale
set wr_vecnames
dc vvth_n_g 0 2 0.005
wrdata vth_n.txt i(vvth_n_d)
meas dc vth_n_ngspice when i(vvth_n_d)=-1.66667e-06
dc vvth_p_g 0 -2 -0.005
wrdata vth_p.txt i(vvth_p_d)
meas dc vth_p_ngspice when i(vvth_p_d)=1.66667e-06
dc vbv_n_d 0 15 0.01
wrdata bv_n.txt i(vbv_n_d)
meas dc bv_n_ngspice when i(vbv_n_d)=-1e-08
dc vbv_p_d 0 -15 -0.01
wrdata bv_p.txt i(vbv_p_d)
meas dc bv_p_ngspice when i(vbv_p_d)=1e-08
.endc
.end
