model trim: the DAC's current at nine codes into the level of SQo's output node
vdd vdd 0 {vdd}
iref_src 0 nref dc 10u
rref nref 0 1g
vmref nref iref 0
vpd pd 0 dc 0
vpdb pdb 0 dc {vdd}

xbias vdd 0 iref pd pdb pb pc nb nc kd nsense bias
vkd kd 0 dc 2
xtrim vdd 0 t0 t1 t2 t3 t4 t5 trimc pd pdb pb pc nb nc trimdac
vmtrim oo trimc 0
voo oo 0 dc {voo}
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc 0

.control
set num_threads=1
set filetype=ascii
* every eighth code and the last, enough for the step and the span
compose codes values 0 8 16 24 32 40 48 56 63
let trim = codes * 0
let index = 0
while index < length(codes)
  let bits = codes[index]
  let bit = 0
  while bit < 6
    let level = (bits - 2 * floor(bits / 2)) * {vdd}
    let bits = floor(bits / 2)
    if bit = 0
      alter vt0 dc = level
    end
    if bit = 1
      alter vt1 dc = level
    end
    if bit = 2
      alter vt2 dc = level
    end
    if bit = 3
      alter vt3 dc = level
    end
    if bit = 4
      alter vt4 dc = level
    end
    if bit = 5
      alter vt5 dc = level
    end
    let bit = bit + 1
  end
  op
  let trim[index] = i(vmtrim)
  let index = index + 1
end
write trim.raw codes trim
.endc
.end
