* Patch sensor bench models: Y = jw (C0 + k eps)

* non-dispersive material
.subckt sensor_plain sense vss c0=29.37f k=0.633f eps=1
csensor sense vss {c0 + k*eps}
.ends sensor_plain

* Debye material: C0 + k eps_inf, with a series branch k (eps_s - eps_inf) and tau / C
.subckt sensor_debye sense vss c0=29.37f k=0.633f eps_s=25.07 eps_inf=4.26 tau=143.3p
cfast sense vss {c0 + k*eps_inf}
crelax sense relax {k*(eps_s - eps_inf)}
rrelax relax vss {tau/(k*(eps_s - eps_inf))}
.ends sensor_debye
