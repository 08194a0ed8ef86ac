pulse_mp: known waveforms at M1's gate and around MP, with MP binding in the negative pulse
* positive pulse: V_GS of M1 +1.9 V, of MP -0.3 V, V_GD of MP +2.2 V
vpos_in pos_in 0 pwl(0 0 2n 1.9 20n 1.7 100n 1.7 102n 0 200n 0)
vpos_vdd pos_vdd 0 pwl(0 0 2n 1.1 20n 1.0 100n 1.0 102n 0.2 200n 0)
vpos_gp pos_gp 0 pwl(0 0 2n 1.4 20n 0.9 100n 0.9 102n 0 200n 0)
vpos_out pos_out 0 pwl(0 0 2n -0.8 20n 0.2 100n 0.2 102n 0 200n 0)

* negative pulse: V_GS of M1 -1.7 V, of MP +2.4 V, V_GD of MP -2.1 V
vneg_in neg_in 0 pwl(0 0 2n -1.7 100n -1.5 102n 0.1 110n 0 200n 0)
vneg_vdd neg_vdd 0 pwl(0 0 2n 0.1 100n 0.1 102n 0 200n 0)
vneg_gp neg_gp 0 pwl(0 0 2n -2.3 100n -2.0 102n 0.1 110n 0 200n 0)
vneg_out neg_out 0 pwl(0 0 2n -0.2 100n -0.1 102n 0 200n 0)

.control
set num_threads=1
tran 1n 200n
set wr_singlescale
set wr_vecnames
let vgs = v(pos_in)
let v_vdd = v(pos_vdd)
let v_gp = v(pos_gp)
let v_out = v(pos_out)
wrdata pulse_mp_pos.txt vgs v_vdd v_gp v_out
let vgs = v(neg_in)
let v_vdd = v(neg_vdd)
let v_gp = v(neg_gp)
let v_out = v(neg_out)
wrdata pulse_mp_neg.txt vgs v_vdd v_gp v_out
.endc
.end
