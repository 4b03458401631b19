Ladder core alone, operating point at each of the 256 codes with IOUT and DUMP held at the dump potential

.include spice/dac_core.spice

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
venable en 0 {vdd}

* IOUT and DUMP held at the dump potential
viout iout 0 0.6
vdump dump 0 0.6

* code inputs, set by the loop below
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

xcore t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 en iout dump vdd vss dac_core

.control
set num_threads=1
save viout#branch
let supply = @vsupply[dc]
let code = 0
while code < 256

  * five binary bits
  let rest = code
  let bit = 0
  while bit < 5
    let level = supply*(rest - 2*floor(rest/2))
    alter vb$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end

  * thermometer from the three upper bits
  let leg = 0
  while leg < 7
    let level = supply*(rest gt leg)
    alter vt$&leg dc = $&level
    let leg = leg + 1
  end

  * the core sinks its current from IOUT
  op
  let current = -i(viout)
  echo "stim_point $&code $&current"
  let code = code + 1
end
.endc

.end
