* tcoil: bridged T-coil model, constant-resistance design for Z_C = 50 ohm
* Not drawn. C_B itself is a cap_cmim inside lna_core; cb below is the value it must hold.
.subckt tcoil A CT B cd=200f
.param zc = 50
.param pi_ = 3.14159265358979
.param tau = {zc*cd}
.param lcoil = {zc*tau*(0.25 + 1/(pi_*pi_))}
.param mcoil = {zc*tau*(0.25 - 1/(pi_*pi_))}
.param kcoil = {mcoil/lcoil}
.param cb = {tau/(zc*pi_*pi_)}

* series loss for Q = 10 at 2.4 GHz
.param rloss = {2*pi_*2.4e9*lcoil/10}

* coupling aids a current flowing A to CT to B
l1 A n1 {lcoil}
r1 n1 CT {rloss}
l2 CT n2 {lcoil}
r2 n2 B {rloss}
k12 l1 l2 {kcoil}
.ends tcoil
