Ideal CG-CS balun at the paper's starting scenario, channel noise copied from noisy resistors
* Each channel noise is the current of a resistor of 1/(gamma gm) shorted by a 0 V
* source, copied into the drain by a CCCS, so the gamma terms carry real noise.
.param rs = 50 rb = 600 rcg = 400 rcs = 200 gamma = 1
* exact match and exact cancellation with R_B
.param gcg = '1/rs - 1/rb'
.param gcs = 'rcg*(1/rs + 1/rb)/rcs'

Vs src 0 dc 0 ac 1
Rs src x {rs}
Rb x 0 {rb}

* common gate: drain outp, source x, gate at AC ground
Gcg outp x 0 x {gcg}
Rcg outp 0 {rcg}
Rncg ncg 0 {1/(gamma*gcg)}
Vncg ncg 0 0
Fcg outp x Vncg 1

* common source: gate x, drain outn
Gcs outn 0 x 0 {gcs}
Rcs outn 0 {rcs}
Rncs ncs 0 {1/(gamma*gcs)}
Vncs ncs 0 0
Fcs outn 0 Vncs 1

.control
ac lin 1 1meg 1meg
let zin = real(v(x) / (-i(vs)))
let g = db((v(outp) - v(outn)) / v(x))
echo "zin_ohm = $&zin"
echo "gain_db = $&g"

* one summary point keeps each device's share in the noise1 plot
noise v(outp, outn) vs lin 2 1meg 2meg 1
setplot noise1
let source = onoise_rs[0]^2
let nf = 10 * log10(onoise_spectrum[0]^2 / source)
let cg = onoise_rncg[0]^2 / source
let cs = onoise_rncs[0]^2 / source
echo "nf_db = $&nf"
echo "cg_share = $&cg"
echo "cs_share = $&cs"
.endc
.end
