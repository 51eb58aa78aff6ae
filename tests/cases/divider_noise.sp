* divider of two 1k resistors, noise at v(out): written by ngspice 45 into divider_noise.raw (Date line removed)
v1 in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1k
.control
set filetype=ascii
noise v(out) v1 dec 1 1k 100k
setplot noise1
write r_noise.raw onoise_spectrum inoise_spectrum
.endc
.end
