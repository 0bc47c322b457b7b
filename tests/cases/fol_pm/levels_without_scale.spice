* levels_without_scale   Levels written without their own scale
* first stage: 0.3u into 1 GOhm and 1 pF, output stage: 1 mS into 10 kOhm and 20 pF
Vvdd VDD 0 {vdd}
Rsupply VDD 0 100k
Vin VIN 0 {vdd/2}
G1 0 X VIN FB 0.3u
R1 X 0 1e9
C1 X 0 1p
G2 0 OUT X 0 1m
Ro OUT 0 10k
Cload OUT 0 20p
Vprobe OUT FB dc 0 ac 1
Iprobe 0 OUT dc 0 ac 0
Cg FB 0 1f
.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* ---- levels
set curplot = new
set levels = $curplot
let level = vector(3)
let level[0] = 0.2
let level[1] = 1.25
let level[2] = 2.3
wrdata loop_levels.dat level

* ---- voltage and current injection
foreach index 0 1 2
  let input = {$levels}.level[$index]
  alter @vin[dc] = $&input
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1 1g
  set voltage_run = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1 1g
  let va = {$voltage_run}.v(out)
  let vg = {$voltage_run}.v(fb)
  let ip = i(vprobe)
  wrdata loop_{$index}.dat va vg ip
end

* ---- load and supply
set curplot = new
let item = vector(1)
let c_load = @cload[capacitance]
wrdata follower_load.dat c_load
op
let supply_current = -i(vvdd)
wrdata follower_iq.dat supply_current
.endc
.end
