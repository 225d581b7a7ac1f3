array bench with a trim search: each channel's code found by successive approximation, then the array scenario
.include benches/array_circuit.inc

* Written over by the control section before the run.
Vcfg_enable enablesrc 0 pwl(0 0 1u 0)
Vcfg_data datasrc 0 pwl(0 0 1u 0)

.csparam supply={vdd}
.csparam logic_level={0.5*vdd}

* SEARCH CHARGES
* 2 fC on every channel 0.5 us after each of the five trial loads has taken effect. They bypass
* the Vq meters, so the post script sees the scenario's charges alone.
.param search_charge=2f
Vsearch searchsrc 0 pwl(0 0
+ 6u 0 6.01u {search_charge/30n} 6.03u {search_charge/30n} 6.04u 0
+ 13.5u 0 13.51u {search_charge/30n} 13.53u {search_charge/30n} 13.54u 0
+ 21u 0 21.01u {search_charge/30n} 21.03u {search_charge/30n} 21.04u 0
+ 28.5u 0 28.51u {search_charge/30n} 28.53u {search_charge/30n} 28.54u 0
+ 36u 0 36.01u {search_charge/30n} 36.03u {search_charge/30n} 36.04u 0)
Gsearch0 in0 vss searchsrc 0 1
Gsearch1 in1 vss searchsrc 0 1
Gsearch2 in2 vss searchsrc 0 1
Gsearch3 in3 vss searchsrc 0 1
Gsearch4 in4 vss searchsrc 0 1
Gsearch5 in5 vss searchsrc 0 1
Gsearch6 in6 vss searchsrc 0 1
Gsearch7 in7 vss searchsrc 0 1

.control
save i(vq0) i(vq1) i(vq2) i(vq3) i(vq4) i(vq5) i(vq6) i(vq7) v(accept0) v(pileup0) v(accept1) v(pileup1) v(accept2) v(pileup2) v(accept3) v(pileup3) v(accept4) v(pileup4) v(accept5) v(pileup5) v(accept6) v(pileup6) v(accept7) v(pileup7)
save v(trim0_4) v(trim0_3) v(trim0_2) v(trim0_1) v(trim0_0) v(trim1_4) v(trim1_3) v(trim1_2) v(trim1_1) v(trim1_0) v(trim2_4) v(trim2_3) v(trim2_2) v(trim2_1) v(trim2_0) v(trim3_4) v(trim3_3) v(trim3_2) v(trim3_1) v(trim3_0) v(trim4_4) v(trim4_3) v(trim4_2) v(trim4_1) v(trim4_0) v(trim5_4) v(trim5_3) v(trim5_2) v(trim5_1) v(trim5_0) v(trim6_4) v(trim6_3) v(trim6_2) v(trim6_1) v(trim6_0) v(trim7_4) v(trim7_3) v(trim7_2) v(trim7_1) v(trim7_0)
save v(hit0) v(hit1) v(hit2) v(hit3) v(hit4) v(hit5) v(hit6) v(hit7)

* TIMING
* Trial k is loaded from 575 ns + k 7.5 us, takes effect about 4.9 us later, and is judged by
* the hits of its search charge until the stop 2 us after that charge. The scenario then runs as
* in benches/array.sp, reset and load included, 38 us later.
let clock_period = 100n
let edge = 2n
let step_time = 7.5u
let first_change = 575n
let load_length = 48 * clock_period
let scenario_start = 38u
let step = 0
while step lt 5
  let stop_time = 8u + step * step_time
  stop when time = $&stop_time
  let step = step + 1
end

* SCENARIO AFTER THE SEARCH
* The logic is reset again, so no decision on a search charge reaches the scenario.
let reset = vector(14)
let reset[0] = 0
let reset[1] = 0
let reset[2] = 0.5u
let reset[3] = 0
let reset[4] = 0.5u + edge
let reset[5] = supply
let reset[6] = scenario_start
let reset[7] = supply
let reset[8] = scenario_start + edge
let reset[9] = 0
let reset[10] = scenario_start + 0.5u
let reset[11] = 0
let reset[12] = scenario_start + 0.5u + edge
let reset[13] = supply
alter @vrst[pwl] = reset
let points = @iq0[pwl]
let even = floor(vector(length(points)) / 2) * 2 eq vector(length(points))
alter @iq0[pwl] = points + scenario_start * even
let points = @iq1[pwl]
let even = floor(vector(length(points)) / 2) * 2 eq vector(length(points))
alter @iq1[pwl] = points + scenario_start * even
let points = @iq2[pwl]
let even = floor(vector(length(points)) / 2) * 2 eq vector(length(points))
alter @iq2[pwl] = points + scenario_start * even
let points = @iq3[pwl]
let even = floor(vector(length(points)) / 2) * 2 eq vector(length(points))
alter @iq3[pwl] = points + scenario_start * even
let points = @iq4[pwl]
let even = floor(vector(length(points)) / 2) * 2 eq vector(length(points))
alter @iq4[pwl] = points + scenario_start * even
let points = @iq5[pwl]
let even = floor(vector(length(points)) / 2) * 2 eq vector(length(points))
alter @iq5[pwl] = points + scenario_start * even
let points = @iq6[pwl]
let even = floor(vector(length(points)) / 2) * 2 eq vector(length(points))
alter @iq6[pwl] = points + scenario_start * even
let points = @iq7[pwl]
let even = floor(vector(length(points)) / 2) * 2 eq vector(length(points))
alter @iq7[pwl] = points + scenario_start * even

* ENABLE PULSES
let enable = vector(50)
let enable[0] = 0
let enable[1] = 0
let step = 0
while step lt 6
  let load_start = first_change + step * step_time
  if step eq 5
    let load_start = first_change + scenario_start
  end
  let enable[2 + 8 * step] = load_start
  let enable[3 + 8 * step] = 0
  let enable[4 + 8 * step] = load_start + edge
  let enable[5 + 8 * step] = supply
  let enable[6 + 8 * step] = load_start + load_length
  let enable[7 + 8 * step] = supply
  let enable[8 + 8 * step] = load_start + load_length + edge
  let enable[9 + 8 * step] = 0
  let step = step + 1
end
alter @vcfg_enable[pwl] = enable

* SEARCH
* Each trial sets the next bit on every channel. A channel whose hit rose has its threshold below
* the search charge, so it keeps the bit, which raises the threshold.
let code = vector(8) * 0
let data = vector(1200)
let data[0] = 0
let data[1] = 0
let count = 2
let step = 0
while step lt 6
  let load_start = first_change + step * step_time
  let trial = code + 2 ^ (4 - step)
  if step eq 5
    let load_start = first_change + scenario_start
    let trial = code
  end

  * Serial data: mode bits 0, then channel 7 down to 0, each word MSB first, with points only
  * where the level changes, as benches/make_trim_load.py writes them. A word is the code less 16
  * in two's complement, so its top bit is the code's inverted.
  let level = 0
  let slot = 0
  while slot lt 49
    let bit = 0
    if slot ge 8
      if slot lt 48
        let channel = 7 - floor((slot - 8) / 5)
        let weight = 2 ^ (4 - (slot - 8 - 5 * (7 - channel)))
        let bit = floor(trial[channel] / weight) - 2 * floor(trial[channel] / (2 * weight))
        if weight eq 16
          let bit = 1 - bit
        end
      end
    end
    if bit ne level
      let change = load_start + slot * clock_period
      let data[count] = change
      let data[count + 1] = level * supply
      let data[count + 2] = change + edge
      let data[count + 3] = bit * supply
      let count = count + 4
      let level = bit
    end
    let slot = slot + 1
  end
  let sent = data[0, count - 1]
  alter @vcfg_data[pwl] = sent

  if step eq 0
    * Newton's relative tolerance at 1e-3, as in the array bench and for its reason.
    option reltol=1e-3
    tran 40n 73.5u
  else
    resume
  end

  if step lt 5
    let after = time gt (6u + step * step_time)
    let seen = vector(8) * 0
    let seen[0] = vecmax(v(hit0) * after) gt logic_level
    let seen[1] = vecmax(v(hit1) * after) gt logic_level
    let seen[2] = vecmax(v(hit2) * after) gt logic_level
    let seen[3] = vecmax(v(hit3) * after) gt logic_level
    let seen[4] = vecmax(v(hit4) * after) gt logic_level
    let seen[5] = vecmax(v(hit5) * after) gt logic_level
    let seen[6] = vecmax(v(hit6) * after) gt logic_level
    let seen[7] = vecmax(v(hit7) * after) gt logic_level
    let code = code + 2 ^ (4 - step) * seen
  end
  let step = step + 1
end
rusage totiter traniter tranpoints tranaccept tranrejected time

* FOUND CODES
echo "channel,code" > trims_found.csv
let channel = 0
while channel lt 8
  let found = code[channel]
  echo "$&channel,$&found" >> trims_found.csv
  echo trim_code_ch$&channel = $&found
  let channel = channel + 1
end

let iin0 = i(vq0)
let iin1 = i(vq1)
let iin2 = i(vq2)
let iin3 = i(vq3)
let iin4 = i(vq4)
let iin5 = i(vq5)
let iin6 = i(vq6)
let iin7 = i(vq7)
let accept0 = v(accept0)
let pileup0 = v(pileup0)
let accept1 = v(accept1)
let pileup1 = v(pileup1)
let accept2 = v(accept2)
let pileup2 = v(pileup2)
let accept3 = v(accept3)
let pileup3 = v(pileup3)
let accept4 = v(accept4)
let pileup4 = v(pileup4)
let accept5 = v(accept5)
let pileup5 = v(pileup5)
let accept6 = v(accept6)
let pileup6 = v(pileup6)
let accept7 = v(accept7)
let pileup7 = v(pileup7)
set wr_singlescale
set wr_vecnames
wrdata array.txt iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 accept0 accept1 accept2 accept3 accept4 accept5 accept6 accept7 pileup0 pileup1 pileup2 pileup3 pileup4 pileup5 pileup6 pileup7

* TRIM PINS AT THE END
let last = length(time) - 1
let end_time = time[last,last]
let trim0_4 = v(trim0_4)[last,last]
let trim0_3 = v(trim0_3)[last,last]
let trim0_2 = v(trim0_2)[last,last]
let trim0_1 = v(trim0_1)[last,last]
let trim0_0 = v(trim0_0)[last,last]
let trim1_4 = v(trim1_4)[last,last]
let trim1_3 = v(trim1_3)[last,last]
let trim1_2 = v(trim1_2)[last,last]
let trim1_1 = v(trim1_1)[last,last]
let trim1_0 = v(trim1_0)[last,last]
let trim2_4 = v(trim2_4)[last,last]
let trim2_3 = v(trim2_3)[last,last]
let trim2_2 = v(trim2_2)[last,last]
let trim2_1 = v(trim2_1)[last,last]
let trim2_0 = v(trim2_0)[last,last]
let trim3_4 = v(trim3_4)[last,last]
let trim3_3 = v(trim3_3)[last,last]
let trim3_2 = v(trim3_2)[last,last]
let trim3_1 = v(trim3_1)[last,last]
let trim3_0 = v(trim3_0)[last,last]
let trim4_4 = v(trim4_4)[last,last]
let trim4_3 = v(trim4_3)[last,last]
let trim4_2 = v(trim4_2)[last,last]
let trim4_1 = v(trim4_1)[last,last]
let trim4_0 = v(trim4_0)[last,last]
let trim5_4 = v(trim5_4)[last,last]
let trim5_3 = v(trim5_3)[last,last]
let trim5_2 = v(trim5_2)[last,last]
let trim5_1 = v(trim5_1)[last,last]
let trim5_0 = v(trim5_0)[last,last]
let trim6_4 = v(trim6_4)[last,last]
let trim6_3 = v(trim6_3)[last,last]
let trim6_2 = v(trim6_2)[last,last]
let trim6_1 = v(trim6_1)[last,last]
let trim6_0 = v(trim6_0)[last,last]
let trim7_4 = v(trim7_4)[last,last]
let trim7_3 = v(trim7_3)[last,last]
let trim7_2 = v(trim7_2)[last,last]
let trim7_1 = v(trim7_1)[last,last]
let trim7_0 = v(trim7_0)[last,last]
setscale end_time
wrdata array_trims.txt trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 trim6_4 trim6_3 trim6_2 trim6_1 trim6_0 trim7_4 trim7_3 trim7_2 trim7_1 trim7_0
.endc
.end
