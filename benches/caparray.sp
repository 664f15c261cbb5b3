caparray: ratio of the two capacitances of the extracted 1:4 array

Xdut top_a top_b 0 0 caparray_c14
Va top_a 0 dc 0 ac 1
Vb top_b 0 dc 0 ac 0

.control
ac lin 1 1meg 1meg
let c_a_ff = mag(i(va)) / (2 * pi * real(frequency)) * 1e15
alter va acmag = 0
alter vb acmag = 1
ac lin 1 1meg 1meg
let c_b_ff = mag(i(vb)) / (2 * pi * real(frequency)) * 1e15
let c_a_ff = ac1.c_a_ff
let caparray_c14_err = (c_b_ff / c_a_ff / 4 - 1) * 100
print caparray_c14_err c_a_ff c_b_ff
.endc
.end
