.control
* every count: the code it ran at, and the mean and swing of each F over its window; the deck that
* includes this after its own control block has set the vectors fp and fn
let tickd = v(tick) gt 0.5
let n = length(tickd)
let toggles = abs(tickd[1,n-1] - tickd[0,n-2])
let ncounts = mean(toggles) * length(toggles)
let k = 1
while k le ncounts
  meas tran t_k when v(tick) = 0.5 cross=$&k
  let t_read = t_k + 10n
  let count = 0
  let weight = 1
  foreach bit k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10
    meas tran b_k find v($bit) at=$&t_read
    let count = count + weight * (b_k gt 0.5)
    let weight = 2 * weight
  end
  let t_start = t_k - count / 19.2meg
  let t_code = t_k - 200n
  meas tran c3_k find v(code3) at=$&t_code
  meas tran c2_k find v(code2) at=$&t_code
  meas tran c1_k find v(code1) at=$&t_code
  meas tran c0_k find v(code0) at=$&t_code
  let code_k = 8*(c3_k gt 0.6) + 4*(c2_k gt 0.6) + 2*(c1_k gt 0.6) + (c0_k gt 0.6)
  meas tran fp_mean avg fp from=$&t_start to=$&t_k
  meas tran fn_mean avg fn from=$&t_start to=$&t_k
  meas tran fp_pp pp fp from=$&t_start to=$&t_k
  let t_us = t_k * 1e6
  let fp_mv = fp_mean * 1e3
  let fd_mv = (fp_mean - fn_mean) * 1e3
  let fpp_mv = fp_pp * 1e3
  echo "count $&k ends $&t_us us: code $&code_k, $&count cycles; F_P mean $&fp_mv mV, swing $&fpp_mv mV; F_P - F_N $&fd_mv mV"
  let k = k + 1
end
.endc
