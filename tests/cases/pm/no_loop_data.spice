* no_loop_data   Probe in place, an operating point and no probe runs
* op-amp: 1 uS into 1 TOhm and 2 pF, common-gate device: 0.75 uS
Vdet VDET 0 {vdet}
Gamp 0 A VDET IIN 1u
Ro A 0 1e12
Co A 0 2p
Vprobe A G dc 0 ac 1
Iprobe 0 A dc 0 ac 0
Cg G 0 1f
Gcg IIN 0 IIN G 0.75u
Iin 0 IIN dc 25n
Cdet IIN 0 1p
.control
op
.endc
.end
