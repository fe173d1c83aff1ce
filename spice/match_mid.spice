* interstage network from the first cascode to the second-stage bases

.subckt match_mid c1 b2 vb vcc vss

* collector load, 220 ph, peaks the first stage near 64 ghz
X1 c1 vcc ind_q15 l=220p

* vcc decoupling at the load, 2 pf
XC1 vcc vss cap_cmim w=36.462u l=36.462u

* dc block, 50 ff, sets the impedance step into q2
XC2 c1 b2_match cap_cmim w=5.720u l=5.720u

* shunt inductor, 390 ph, to its own decoupled return
X2 b2_match b2_return ind_q15 l=390p
XC3 b2_return vss cap_cmim w=36.462u l=36.462u

* base wiring of the drawn core
X3 b2_match b2 wire l=14.3p r=3.56

* isolation from vb, 500 ohm
* the second stage's base return must not share vb's decoupling with q1,
* because the common node would close a loop around both stages
XR1 b2_return vb vss rsil w=1u l=70.84u

.ends match_mid
