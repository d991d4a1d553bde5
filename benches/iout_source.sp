iout_source: output resistance and capacitance of the transconductor at the tia's virtual ground
* ============================================================================
* iout_source.sp  Transconductor output source at the tia's virtual ground
* ============================================================================

.include ../cells/lia_transconductor.spice
.include include/transconductor_fixture.inc

* wire between the blocks, as in the top cell
cw_iout iout 0 20f

.control
save iout vout#branch
op

* only the held iout drives
alter vinp acmag = 0
alter vinn acmag = 0
alter vout acmag = 1

* ----------------------------------------------------------------------------
* Source at 10 kHz, ref high and low
* ----------------------------------------------------------------------------

* vout pulls its branch current out of iout, so the pin takes -i(vout).
ac lin 1 10k 10k
let y = -i(vout)/v(iout)
let iout_resistance_mohm = 1e-6/real(y)
let iout_capacitance_pf  = 1e12*imag(y)/(2*pi*10k)
echo "iout_resistance_mohm = $&iout_resistance_mohm"
echo "iout_capacitance_pf = $&iout_capacitance_pf"

alter vrefs dc = 0
ac lin 1 10k 10k
let y = -i(vout)/v(iout)
let iout_resistance_mohm = 1e-6/real(y)
let iout_capacitance_pf  = 1e12*imag(y)/(2*pi*10k)
echo "iout_resistance_mohm = $&iout_resistance_mohm"
echo "iout_capacitance_pf = $&iout_capacitance_pf"
.endc
.end
