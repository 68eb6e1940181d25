reuband model, one or two tones through one band code's card
.include @CARDS@
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* SOURCE AND LOAD
Vtone1 src1 0 sin(0 @AMPLITUDE1@ @FREQUENCY1@)
Vtone2 src src1 sin(0 @AMPLITUDE2@ @FREQUENCY2@)
Rsrc src p1 50
Rload out 0 50

N1 p1 out 0 reuband_band@BAND@

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
tran 4p @STOP@ 0 4p
linearize v(src) v(out)
wrdata @OUTPUT@ v(src) v(out)
.endc
.end
