power: flash_core at 500 MS/s with copy 0 of every tap, near-Nyquist sine

.include circuits/slice.spice
.include circuits/flash_core.spice
.include benches/core_fixture.inc

.param en_copy0=1 en_copy1=0 en_copy2=0 en_copy3=0
.param fin={31/64*fclk}

vinp vinp_source 0 sin({vincm} 0.125 {fin} 0 0 0)
vinn vinn_source 0 sin({vincm} -0.125 {fin} 0 0 0)

* KLU and reltol 3e-4 move analog_mw by under 0.005 mW at tt, slow and fast
.option klu reltol=3e-4

* 8 cycles of warm-up, 16 measured
.tran 100p {24.25/fclk}
.csparam window_start={8.25/fclk}
.csparam window_stop={24.25/fclk}

.control
set num_threads=1
save vdd vsupply#branch
run
rusage trantime > usage.txt
echo "cycles = 24.25"
let supply_mw = -1e3 * vsupply#branch * v(vdd)
meas tran analog_mw avg supply_mw from=$&window_start to=$&window_stop
if analog_mw <= 0
  echo "power: no average supply power"
  quit 1
end
.endc
.end
