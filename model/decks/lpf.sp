filter impedance from 10 kHz to 1 GHz
* =============================================================================
* lpf.sp               loop filter impedance at vctl
* =============================================================================
xlpf vctl 0 lpf
iac  0 vctl dc 0 ac 1
* keeps the capacitor nodes defined at DC, 1e6 times above |Z| at 10 kHz
rdc  vctl 0 1e12

.control
ac dec 10 10k 1g
let z_re = real(v(vctl))
let z_im = imag(v(vctl))
wrdata lpf_z z_re z_im
.endc
.end
