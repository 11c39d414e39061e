convert: full-scale coherent sine through flash_core and the decoder, copy 0 of every tap

.include circuits/slice.spice
.include circuits/flash_core.spice
.include benches/core_fixture.inc
.include benches/decoder_cosim.inc
.include benches/decoder_fixture.inc

.param en_copy0=1 en_copy1=0 en_copy2=0 en_copy3=0
.param fin={7/64*fclk}

* 0.5 Vpp differential, 7 periods in 64 samples
vinp vinp_source 0 sin({vincm} 0.125 {fin} 0 0 83)
vinn vinn_source 0 sin({vincm} -0.125 {fin} 0 0 83)

* KLU gives the same codes as the default solver at every corner. reltol stays at the
* configuration's 1e-4, because 3e-4 moves six codes at tt and 1e-3 stops the slow corner
* with 'timestep too small'. Trapezoidal integration takes a quarter fewer newton iterations.
.option klu method=trap

* warm-up, 64 samples, decoder latency and margin
.tran 100p {80.5/fclk}

.control
set num_threads=1
set xtrtol=7
save clk vinp vinn vdd code0 code1 code2 code3 code4 code5
run
rusage trantime > usage.txt
let vin = v(vinp) - v(vinn)
let vsup = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata convert.txt clk vin vsup code0 code1 code2 code3 code4 code5
.endc
.end
