a measure whose level the waveform never reaches
V1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
R1 a 0 1k
.control
tran 0.1n 20n
meas tran rise when v(a)=2 rise=1
print rise
.endc
.end
