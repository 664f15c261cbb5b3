a table written by wrdata
V1 a 0 pulse(0 1 0 1n 1n 3n 10n)
R1 a b 1k
C1 b 0 1p
.control
set wr_vecnames
set wr_singlescale
tran 0.1n 10n
linearize
wrdata table.txt v(a) v(b)
.endc
.end
