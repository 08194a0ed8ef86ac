pulse: known waveforms at M1's gate and around MP, with M1 binding in the positive pulse
* positive pulse: V_GS of M1 +2.1 V, of MP +1.2 V, V_GD of MP +1.4 V
vpos_in pos_in 0 pwl(0 0 2n 2.1 20n 1.8 100n 1.8 102n 0 200n 0)
vpos_vdd pos_vdd 0 pwl(0 0 2n 1.0 20n 0.9 100n 0.9 102n 0.2 200n 0)
vpos_gp pos_gp 0 pwl(0 0 2n -0.2 20n 0.4 100n 0.4 102n 1.1 200n 0)
vpos_out pos_out 0 pwl(0 0 2n 0.5 20n 0.6 100n 0.6 102n -0.3 200n 0)

* negative pulse: V_GS of M1 -1.3 V, of MP +1.6 V, V_GD of MP -1.5 V
vneg_in neg_in 0 pwl(0 0 2n -1.3 100n -1.1 102n 0.2 110n 0 200n 0)
vneg_vdd neg_vdd 0 pwl(0 0 2n 0.1 100n 0.1 102n 0 200n 0)
vneg_gp neg_gp 0 pwl(0 0 2n -1.5 100n -1.3 102n 0.2 110n 0 200n 0)
vneg_out neg_out 0 pwl(0 0 2n -0.1 100n 0.2 102n 0.1 110n 0 200n 0)

.control
set num_threads=1
tran 1n 200n
set wr_singlescale
set wr_vecnames
let vgs = v(pos_in)
let v_vdd = v(pos_vdd)
let v_gp = v(pos_gp)
let v_out = v(pos_out)
wrdata pulse_pos.txt vgs v_vdd v_gp v_out
let vgs = v(neg_in)
let v_vdd = v(neg_vdd)
let v_gp = v(neg_gp)
let v_out = v(neg_out)
wrdata pulse_neg.txt vgs v_vdd v_gp v_out
.endc
.end
