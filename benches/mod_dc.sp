mod_dc: whole modulator at 0.4 FS DC from a VDDA ramp, 200 path clocks

.include ../spice/tgate.spice
.include ../spice/dacsel.spice
.include ../spice/ota.spice
.include ../spice/ota2.spice
.include ../spice/bias.spice
.include ../spice/comparator.spice
.include ../spice/clkgen.spice
.include ../spice/int1_pair.spice
.include ../spice/int2.spice
.include ../spice/beltim.spice

* supply ramp, 1 us from 0 V
vsup vdda 0 pwl(0 0 1u {vdd})

* references, vcm and input rise with the supply, so no pin is driven above
* an unpowered vdda through the switches' junctions

* references and vcm through 10 ohm
vvcm vcm_src 0 pwl(0 0 1u 1.5)
rvcm vcm_src vcm 10
vrefp vrefp_src 0 pwl(0 0 1u 2.0)
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 pwl(0 0 1u 1.0)
rrefn vrefn_src vrefn 10

* 0.4 FS differential DC through 1 kohm per side
vinp inp_src 0 pwl(0 0 1u 1.7)
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 0 1u 1.3)
rinn inn_src inn 1k

* bias current follows the supply ramp, as a mirror from vdda would
iibias 0 ibias pwl(0 0 1u 10u)

* clock starts as the ramp ends, rising edge first
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 99n 200n)
rclk clk_src clk 50

xdut vdda 0 inp inn vrefp vrefn vcm ibias clk da db beltim

* output pins
cda da 0 20f
cdb db 0 20f

.save v(vdda) i(vsup) v(clk) v(da) v(db) v(vcm)
+ v(xdut.x1ap) v(xdut.x1an) v(xdut.x1bp) v(xdut.x1bn)
+ v(xdut.x2ap) v(xdut.x2an) v(xdut.x2bp) v(xdut.x2bn)
+ @n.xdut.xbias.xrefn.nsg13_hv_nmos[ids]

* klu runs the 600 devices about 30% faster than sparse, and trtol 20 lets the
* step grow where the truncation error allows (doc/notes/mod-dc-run-time.md).
* signoff/beltim.toml runs the deck at reltol 2e-4 on ngspice with the project's
* Newton limiter (doc/notes/mod-dc-solver-options.md)
.option method=gear reltol=1e-4 trtol=20 klu
.tran 2n 41.05u

.control
set wr_singlescale
set wr_vecnames

* a line each simulated microsecond shows the progress of the run in its log.
* The pauses fall 50 ns after a rising edge, where the phase has settled. From the
* seventh pause on, after the power window of clocks 21 to 30, the run goes on at a
* looser tolerance, which reads the supply current a few percent off but keeps
* the decisions and states, unless the command keeps one tolerance (--loose none),
* as signoff/beltim.toml does since the looser part lost its time step at ff_cold
* (doc/notes/mod-dc-two-tolerances.md). A resume after the end would start the
* transient again, so the loop resumes only while paused
let step = 1u
let next = 1.05u
let pause = 1
stop when time > $&next
run
repeat 40
  if time[length(time) - 1] < next + 1e-15
    break
  end
  echo mod_dc at $&pause of 41 us
  delete all
  if pause = 7
    option reltol=1e-3 chgtol=1e-13
    echo mod_dc: from here on reltol=1e-3 chgtol=1e-13 at $&next s
  end
  let next = next + step
  let pause = pause + 1
  if next < 41u
    stop when time > $&next
  end
  resume
end
let power = -v(vdda) * i(vsup)
let energy = integ(power)
let ibias_out = @n.xdut.xbias.xrefn.nsg13_hv_nmos[ids]
rusage totiter traniter
wrdata mod_dc.txt energy v(vdda) v(clk) v(da) v(db) v(vcm) v(xdut.x1ap) v(xdut.x1an) v(xdut.x1bp) v(xdut.x1bn) v(xdut.x2ap) v(xdut.x2an) v(xdut.x2bp) v(xdut.x2bn) ibias_out
.endc

.end
