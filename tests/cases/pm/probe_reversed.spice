* probe_reversed   Probe source turned round
* op-amp: 1 uS into 1 TOhm and 2 pF, common-gate device: 0.75 uS
Vdet VDET 0 {vdet}
Gamp 0 A VDET IIN 1u
Ro A 0 1e12
Co A 0 2p
Vprobe G A dc 0 ac 1
Iprobe 0 A dc 0 ac 0
Cg G 0 1f
Gcg IIN 0 IIN G 0.75u
Iin 0 IIN dc 25n
Cdet IIN 0 1p
.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* ---- cases
set curplot = new
set cases = $curplot
let case = vector(4)
compose current values 25n 25n 25n 50u
compose capacitance values 0.5p 1p 2p 1p
wrdata loop_cases.dat current capacitance

* ---- voltage and current injection
foreach index 0 1 2 3
  alter @iin[dc] = {$cases}.current[$index]
  alter @cdet[capacitance] = {$cases}.capacitance[$index]
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1 100meg
  set voltage_run = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1 100meg
  let va = {$voltage_run}.v(a)
  let vg = {$voltage_run}.v(g)
  let ip = i(vprobe)
  wrdata loop_{$index}.dat va vg ip
end
.endc
.end
