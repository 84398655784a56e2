* rsil currents: two placements of one cell, 1.2 mA and 0.6 mA forward, then 0.5 mA and 0.3 mA back
.param ione=1.2m itwo=0.6m
.subckt pair a b vss params: peak=1m
xa a m vss rsil w=0.5u l=20u
xb m b vss rsil w=1.5u l=20u
ip 0 a pwl(0 0 0.5n 0 0.6n {peak} 1.5n {peak} 1.6n {-peak*5/12} 2.5n {-peak*5/12} 2.6n 0)
.ends pair
x1 n1 0 0 pair peak={ione}
x2 n2 0 0 pair peak={itwo}
.tran 5p 3n
.control
run
.endc
.end
