Noise case: 100 ohm source into a 50 ohm shunt at 16.85 C
vsrc src 0 dc 0 ac 1
rsource src out 100
rshunt out 0 50
.temp 16.85
.options sparse
.control
set num_threads=1
noise v(out) vsrc lin 18 3.0G 5.0G
setplot noise1
wrdata noise_r100_290k.dat inoise_spectrum
.endc
.end
