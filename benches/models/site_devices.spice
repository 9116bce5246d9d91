* Bench models of the devices at the sites

* Ferroelectric capacitor: linear part and a switching charge.
* The polarisation state x runs from -1 to +1 with time constant tau
* once the applied voltage passes the coercive voltage vc. The thresholds
* are smooth (width vs) to keep Newton iterations stable. The state starts at 0.
.subckt fecap TOP BOT clin=0.3p qsw=0.5p vc=1.0 vs=0.05 tau=5n
cl TOP BOT {clin}
cx x 0 1n
rx x 0 1e12
bx 0 x i = '1n/tau*(0.5*(1+tanh((v(TOP,BOT)-vc)/vs))*(1-v(x)) - 0.5*(1+tanh((-vc-v(TOP,BOT))/vs))*(1+v(x)))'
bsw TOP BOT i = 'qsw/2/tau*(0.5*(1+tanh((v(TOP,BOT)-vc)/vs))*(1-v(x)) - 0.5*(1+tanh((-vc-v(TOP,BOT))/vs))*(1+v(x)))'
.ends fecap

* Ferroelectric tunnel junction: sinh conduction and its capacitance.
* The argument is clipped so that Newton steps far off the solution stay finite.
.subckt ftj TOP BOT i0=0.1u v0=0.5 cj=0.2p
cj TOP BOT {cj}
bj TOP BOT i = 'i0*sinh(max(min(v(TOP,BOT)/v0, 12), -12))'
.ends ftj
