matched half-power (3.01 db) resistive t pad behind a 50 ohm source and a noiseless load, noise at 290 k and 358.15 k

Vsource source 0 dc 0 ac 1
Rsource source in 50
R1 in mid 8.5786
R2 mid out 8.5786
R3 mid 0 141.421
Rload out 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
option temp=16.85
noise v(out) Vsource lin 15 57g 64g
setplot previous
wrdata noise_290k.dat inoise_spectrum
option temp=85
noise v(out) Vsource lin 15 57g 64g
setplot previous
wrdata noise_358k.dat inoise_spectrum
.endc
.end
