model_integrator_noise: input-referred noise spectrum of the integrator's amplifier
.include @header@
.include @netlist@
* KLU breaks .noise in this ngspice
.option sparse
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vnp vcmp vcm dc 0 ac 1
X1 vcm x vint vint vcmp 0 ib vdd 0 integrator
Iib ib 0 5u
RfbB x vcm 100k noisy=0
Cload vint 0 100f
Lfb vint x 1e12

* the amplifier alone: Rin's share, referred to the input, is taken out
.control
op
noise v(vint) vnp dec 20 10 40k 1
setplot noise1
let h = onoise_spectrum / inoise_spectrum
let nr = "onoise_n.x1.xrin.nr1" / h
let na = sqrt(inoise_spectrum^2 - nr^2)
wrdata model_noise.txt na
* point 40 of the grid is 1 kHz
let n1k_nv = na[40] * 1e9
echo "amp_1k_nv = $&n1k_nv"
.endc
.end
