pump output current noise into VCTRL at the lock code, up and down sides apart
.include corner.spice

.param bit0={{i0}} bit1={{i1}} bit2={{i2}} bit3={{i3}} bit4={{i4}}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vi0 icp0 0 {bit0*vdd}
vi1 icp1 0 {bit1*vdd}
vi2 icp2 0 {bit2*vdd}
vi3 icp3 0 {bit3*vdd}
vi4 icp4 0 {bit4*vdd}

* bias sink as the bias cell delivers it
iref vdd nref 10u
xmr nref nref 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmib ib nref 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw1 ib 0 20f

* switches held, up side conducting first
vup up 0 dc {vdd}
vupb upb 0 dc 0
vdn dn 0 dc 0
vdnb dnb 0 dc {vdd}

* VCTRL held at the lock voltage, its current read as a voltage on sense
vctrl hold 0 dc {{vctrl}} ac 0
vmeter vctrl hold 0
hsense sense 0 vmeter 1
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 en ib vctrl vdd 0 chargepump

.control
set noaskquit
let k = 0
let hz = 0
let density = 0
let ua = 0
let side = 0
let vsup = @vdd[dc]
set sides = ( up dn )

foreach name $sides
  if side = 1
    alter vup dc = 0
    alter vupb dc = $&vsup
    alter vdn dc = $&vsup
    alter vdnb dc = 0
  end
  op
  let ua = abs(i(vmeter))*1e6
  echo "chargepump_noise_{$name}_ua = $&ua"

  * current density in A^2/Hz, two points a decade
  noise v(sense) vctrl dec 2 1e3 1e9
  setplot previous
  if length(frequency) < 13
    echo "error: pump_noise run is short"
    quit 1
  end
  let k = 0
  while k < 13
    let hz = frequency[k]
    let density = onoise_spectrum[k]^2
    set kn = "$&k"
    echo "chargepump_noise_{$name}_f{$kn}_hz = $&hz"
    echo "chargepump_noise_{$name}_f{$kn}_a2hz = $&density"
    let k = k + 1
  end
  let side = side + 1
end
.endc
.end
