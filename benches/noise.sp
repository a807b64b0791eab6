divider and comparator input: noise at fb from .noise, referred to vneg

* supplies and reference as in the comparator bench
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 1k
ven en 0 {vdd}

* vneg held at the centre of the thresholds, the input of the noise analysis
vneg vneg 0 dc -1.0 ac 1

xdiv vref fb vneg 0 divider
xcmp fb vref en req nbias vdd 0 comparator
creq req 0 10f

.control
set num_threads=1
noise v(fb) vneg dec 20 1 10g
setplot noise2
let fb_noise_uv = onoise_total * 1e6
let vneg_noise_uv = inoise_total * 1e6
print fb_noise_uv vneg_noise_uv
quit
.endc

.end
