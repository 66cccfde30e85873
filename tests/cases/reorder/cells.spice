* 1 kOhm in two halves and 1 pF
.subckt iref a b
R1 a h 500
R2 h m 500
C1 m b 1p
C2 h b 1f
Rleak m b 1e12
.ends iref
