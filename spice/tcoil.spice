* tcoil: bridged T-coil model, constant-resistance design for Z_C = 50 ohm
* Not drawn. C_B itself is a cap_cmim inside lna_core; cb below is the value it must hold.
* q is the coil's Q at 2.4 GHz, and q = 0 gives a lossless coil.
.subckt tcoil A CT B cd=200f q=10
.param zc = 50
.param pi_ = 3.14159265358979
.param tau = {zc*cd}
.param lcoil = {zc*tau*(0.25 + 1/(pi_*pi_))}
.param mcoil = {zc*tau*(0.25 - 1/(pi_*pi_))}
.param kcoil = {mcoil/lcoil}
.param cb = {tau/(zc*pi_*pi_)}

* series loss, a micro-ohm when lossless because ngspice refuses a zero resistor
.param rloss = {q > 0 ? 2*pi_*2.4e9*lcoil/q : 1e-6}

* coupling aids a current flowing A to CT to B
l1 A n1 {lcoil}
r1 n1 CT {rloss}
l2 CT n2 {lcoil}
r2 n2 B {rloss}
k12 l1 l2 {kcoil}
.ends tcoil
