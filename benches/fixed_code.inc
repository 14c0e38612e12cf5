* bank at the committed typical code and HOLD low, following the VDDD ramp
.include typical_code.inc
Vc3 code3 0 pwl(0 0 {t_ramp} {vddd*floor(code/8)})
Vc2 code2 0 pwl(0 0 {t_ramp} {vddd*(floor(code/4)-2*floor(code/8))})
Vc1 code1 0 pwl(0 0 {t_ramp} {vddd*(floor(code/2)-2*floor(code/4))})
Vc0 code0 0 pwl(0 0 {t_ramp} {vddd*(code-2*floor(code/2))})
Vhold hold 0 0
