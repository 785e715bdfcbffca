* a top with a repeated block and a capacitor of its own
.subckt top A B
x1 A B unit
x2 A B unit
xc A B cap_cmim w=75u l=75u
xm A B B B sg13_lv_nmos w=1u l=0.13u
.ends top

.subckt unit A B
xc1 A B cap_cmim w=10u l=10u $ 150 fF
r1 A B 1k
.ends unit

.subckt broken A B
xc A B cap_cmim l=10u
.ends broken
