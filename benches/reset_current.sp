* batchopexg reset_current: DC electrode current with EN low and 300 mV between INP and INN
.include spice/batchopexg.spice
.include benches/fixture_chopped.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 0
vinp elp ecm 150m
vinn eln ecm -150m
xbench elp eln inp inn clk ibias outp outn chopped_bench
xdut inp inn outp outn clk en ibias 0 0 0 tdo vdd 0 batchopexg

.save i(vinp) i(vinn)

* Cin and the pads charge within a few us; the current is averaged after that
.control
set wr_singlescale
set wr_vecnames
tran 20n 60u 0 100n uic
let electrode_p = i(vinp)
let electrode_n = i(vinn)
wrdata reset_current.dat electrode_p electrode_n
.endc
.end
