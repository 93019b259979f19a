* filter response at the trim code nearest 6.6 MHz

* The inputs sit at vdd/2 with 1 V differential, and each output carries 0.5 pF, the limiter's
* input and the wiring. The trim pins are driven at 0 V or vdd.
.param cload = 0.5p
.csparam supply = {vdd}

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vcm cm 0 {vdd / 2}
Vinp inp cm dc 0 ac 0.5
Vinn inn cm dc 0 ac 0.5 180
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Xdut vdd 0 inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 if_filter
Cload_p outp 0 {cload}
Cload_n outn 0 {cload}

.include $ROOT/benches/filter_nodesets.inc

.control
set num_threads=1

* figures in MHz and dB, in the const plot so that each run's plot can set them
let f3db = 0
let atten_13m2 = 0
let droop_4m7 = 0
let gain_4m7 = 0
let code = 0
let target = 6.6e6

* An OTA output far from vcm at code 0 is a false or dead solution, so stop the run with an error
* that names it
op
let stuck = 0
foreach node outp outn xdut.s1_outp xdut.s1_outn xdut.s2_outp xdut.s2_outn xdut.x2.mid_p xdut.x2.mid_n xdut.x4.mid_p xdut.x4.mid_n
  let stuck = stuck + (abs(v($node) - supply / 2) gt 0.2)
end
if stuck > 0
  let stop = an_ota_output_lies_far_from_vcm
end

* Keep the search's vectors in the const plot, which every run's plot can see
setplot const

* Bisect for the highest code whose f3db lies at or above 6.6 MHz, since f3db falls as the code
* rises, then run the codes on either side of the crossing that the bisection only assumed.
* Each run keeps its code's figures.
let low = 0
let high = 31
let tried = vector(32) * 0
let crossings = vector(32) * 0
let attenuations = vector(32) * 0
let droops = vector(32) * 0
let gains = vector(32) * 0
while 1
  if high - low > 1
    let code = floor((low + high) / 2)
  else
    if tried[low] = 0
      let code = low
    else
      if tried[high] = 0
        let code = high
      else
        break
      end
    end
  end

  * set the code on the trim pins
  let bit = code
  foreach pin trim0 trim1 trim2 trim3 trim4
    let volts = supply * (bit - 2 * floor(bit / 2))
    alter v$pin dc = $&volts
    let bit = floor(bit / 2)
  end

  * sweep and measure
  ac dec 50 1e5 3e7
  let gain = db(v(outp) - v(outn))
  meas ac peak max gain from=1e5 to=13.2e6
  meas ac passband find gain at=4.7e6
  meas ac stopband find gain at=13.2e6
  let top = max(peak, passband)
  let edge = top - 3
  meas ac crossing when gain = edge fall = 1
  let tried[code] = 1
  let crossings[code] = crossing
  let attenuations[code] = passband - stopband
  let droops[code] = top - passband
  let gains[code] = passband

  * narrow the bracket while bisecting
  if high - low > 1
    if crossing ge target
      let low = code
    else
      let high = code
    end
  end
end

* Take the nearer of the two codes, the higher one on a tie
let code = high
if abs(crossings[low] - target) lt abs(crossings[high] - target)
  let code = low
end
let f3db = crossings[code] / 1e6
let atten_13m2 = attenuations[code]
let droop_4m7 = droops[code]
let gain_4m7 = gains[code]

setplot const
print f3db atten_13m2 droop_4m7 gain_4m7 code
.endc
.end
