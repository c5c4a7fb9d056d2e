* rufvga comparator offset

.param period=20n edge=100p

* comparator, enabled
xdut inp inn clk cmp_en cmp vdd vss rufvga_comp
vvdd vdd 0 {vdd}
vvss vss 0 0
ven cmp_en 0 {vdd}

* one evaluation, from 1 ns to the end of the run
vclk clk 0 pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})

* differential input about 1.1 V, from the amplifier's output resistance
vcm cm 0 1.1
vip sip cm dc 0
vin sin cm dc 0
rip sip inp 1.3k
rin sin inn 1.3k
cip inp 0 350f
cin inn 0 350f

.option klu
.save v(cmp)

.control
set num_threads=1

* Search the input at which cmp flips, one evaluation from reset a step
* Each run is a new plot, so the bounds are carried in variables. The sources are altered
* rather than reparsed, which halves the time of a step.
set low = -0.016
set high = 0.016
let step = 0
while step < 9
  let half = ($low + $high)/4
  let minus = -half
  alter vip dc = $&half
  alter vin dc = $&minus
  tran 0.1n 10n
  let decision = v(cmp)[length(v(cmp)) - 1]
  let middle = 2*half
  if decision > 0.9
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
  let step = step + 1
end

* Report the threshold and the resolution
let offset = ($low + $high)/2*1000
let resolution = ($high - $low)*1000
echo offset_mv = $&offset
echo resolution_mv = $&resolution

shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
