pairft: fT of each extracted half of the ABBA pair against the bare device at the same bias

.param iemit = 4m
.param vce = 1.2

Xdut c_a b_a e_a c_b b_b e_b 0 pair_abba
Xbare c_r b_r e_r 0 npn13G2 Nx=2 m=2

* HALF A
Iea e_a 0 {iemit}
Cea e_a 0 1
Lba b_a 0 1
Iba 0 b_a dc 0 ac 1
Vca c_a ca {vce}
Eca ca 0 e_a 0 1

* HALF B
Ieb e_b 0 {iemit}
Ceb e_b 0 1
Lbb b_b 0 1
Ibb 0 b_b dc 0 ac 1
Vcb c_b cb {vce}
Ecb cb 0 e_b 0 1

* BARE DEVICE
Ier e_r 0 {iemit}
Cer e_r 0 1
Lbr b_r 0 1
Ibr 0 b_r dc 0 ac 1
Vcr c_r cr {vce}
Ecr cr 0 e_r 0 1

.control
alter ibb acmag = 0
ac dec 400 1g 2t
let h21_a = mag(i(vca))
let h21_r = mag(i(vcr))
meas ac ft_a when h21_a=1
meas ac ft_bare when h21_r=1
alter iba acmag = 0
alter ibb acmag = 1
ac dec 400 1g 2t
let h21_b = mag(i(vcb))
meas ac ft_b when h21_b=1
let ratio_a = ac1.ft_a / ac1.ft_bare
let ratio_b = ac2.ft_b / ac1.ft_bare
let ft_a_ghz = ac1.ft_a / 1g
let ft_b_ghz = ac2.ft_b / 1g
let ft_bare_ghz = ac1.ft_bare / 1g
print ratio_a ratio_b ft_a_ghz ft_b_ghz ft_bare_ghz
.endc
.end
