integrator_noise: input-referred noise of the integrator in its closed loop
.include ../cells/integrator.spice
.param vdd=3.3
.option sparse
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vnp vcmp vcm dc 0 ac 1
X1 vcm x vint vint vcmp 0 ib vdd 0 integrator
Iib ib 0 5u
RfbB x vcm 100k noisy=0
Cload vint 0 100f
Lfb vint x 1e12
.control
op
* linear grid: the A-weighted band average is then a plain mean over points
noise v(vint) vnp lin 2000 20 20k 1
setplot noise1
let f = frequency
let h = onoise_spectrum / inoise_spectrum
let nt = 1e9 * inoise_spectrum
let nr = 1e9 * "onoise_n.x1.xrin.nr1" / h
let na = sqrt(nt^2 - nr^2)
let aw = (12194^2 * f^4 / ((f^2 + 20.6^2) * sqrt((f^2 + 107.7^2) * (f^2 + 737.9^2)) * (f^2 + 12194^2)))^2
let naw = sqrt(mean(nt^2 * aw) / mean(aw))
let raw = sqrt(mean(nr^2 * aw) / mean(aw))
let maw = sqrt(mean(na^2 * aw) / mean(aw))
echo "noise_aw_nv = $&naw"
echo "rin_aw_nv = $&raw"
echo "amp_aw_nv = $&maw"
* spot values at 100 Hz, 1 kHz, 10 kHz
noise v(vint) vnp dec 1 100 10k 1
setplot noise3
let h = onoise_spectrum / inoise_spectrum
let nt = 1e9 * inoise_spectrum
let nr = 1e9 * "onoise_n.x1.xrin.nr1" / h
let na = sqrt(nt^2 - nr^2)
let v0 = nt[0]
let v1 = nt[1]
let v2 = nt[2]
let r1 = nr[1]
let a0 = na[0]
let a1 = na[1]
let a2 = na[2]
echo "noise_100_nv = $&v0"
echo "noise_1k_nv = $&v1"
echo "noise_10k_nv = $&v2"
echo "rin_1k_nv = $&r1"
echo "amp_100_nv = $&a0"
echo "amp_1k_nv = $&a1"
echo "amp_10k_nv = $&a2"
.endc
.end
