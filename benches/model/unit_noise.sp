* unit_noise.sp   Output noise currents of both unit kinds and the buffer's input noise
* --------------------------------------------------------------------------------------------------
* Each unit has its inputs and outputs held at their common modes, and the output currents are read
* as voltages by noiseless current-controlled sources, so .noise gives the unit's Norton noise
* current (I_p - I_n)/2 in A/rtHz. The buffer path of the admittance deck is placed on both sides
* and read differentially.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/gm_unit.sp
.include $ROOT/cells/gm_input.sp
.include $ROOT/cells/vcm_ref.sp
.include $ROOT/cells/bias.sp
.include $ROOT/cells/tgate.sp
.include $ROOT/cells/buffer.sp
.include $ROOT/benches/lib/adc.sp
.include $ROOT/benches/model/unit_bias.sp
.include $ROOT/cells/cmfb.sp
.include $ROOT/benches/model/fanout.sp

vd    d 0 dc 0 ac 1
vb    b 0 dc 0 ac 1
vadc  VDDA 0 {vdd}

* ---- internal unit -----------------------------------------------------------------------------
bap   ap 0 v=v(vcm)+v(d)/2
ban   an 0 v=v(vcm)-v(d)/2
baq   aqs 0 v=v(vcm)
bar   ars 0 v=v(vcm)
vaq   aq aqs 0
var   ar ars 0
xua   ap an aq ar cmc VDD 0 vbt vls vcm VDD 0 gm_unit
haq   nuq 0 vaq 0.5
har   nur 0 var 0.5

* ---- input unit --------------------------------------------------------------------------------
bcp   cp 0 v=v(cmi)+v(d)/2
bcn   cn 0 v=v(cmi)-v(d)/2
bcq   cqs 0 v=v(vcm)
bcr   crs 0 v=v(vcm)
vcq   cq cqs 0
vcr   cr crs 0
xia   cp cn cq cr cmc VDD 0 vbti vlsi vcm  VDD 0 gm_input
hcq   niq 0 vcq 0.5
hcr   nir 0 vcr 0.5

* ---- buffer paths into the ADC ----------------------------------------------------------------
* Both sides of the output, so that the noise of vcm, which reaches both alike, drops out.
bfxp  fxp 0 v=v(vcm)+v(b)/2
bfxn  fxn 0 v=v(vcm)-v(b)/2
bfz   fz 0 v=v(vcm)
xfmp  fxp fip VDD VDD 0 tgate
xfmn  fxn fin VDD VDD 0 tgate
xfbp  fz fip 0 VDD 0 tgate
xfbn  fz fin 0 VDD 0 tgate
xbufp fip fop IBIAS VDD 0 buffer
xbufn fin fon IBIAS VDD 0 buffer
xadcp fop fsp VDD 0 VDDA 0 adc_model
xadcn fon fsn VDD 0 VDDA 0 adc_model

* ---- bias fan-out of the filter ------------------------------------------------------------------
bidle idle 0 v=v(vcm)
xiu1  idle cmc vbt vls VDD 0 idle_unit
xiu2  idle cmc vbt vls VDD 0 idle_unit
xiu3  idle cmc vbt vls VDD 0 idle_unit
xiu4  idle cmc vbt vls VDD 0 idle_unit
xiu5  idle cmc vbt vls VDD 0 idle_unit
xiu6  idle cmc vbt vls VDD 0 idle_unit
xiu7  idle cmc vbt vls VDD 0 idle_unit
xii1  cmi idle cmc vbti vlsi VDD 0 idle_input
xic1  idle vcm IBIAS VDD 0 idle_cmfb
xic2  idle vcm IBIAS VDD 0 idle_cmfb
xic3  idle vcm IBIAS VDD 0 idle_cmfb
xic4  idle vcm IBIAS VDD 0 idle_cmfb

.control
op
* Each .noise leaves its integrated plot current, so the spectra are one plot back.
noise v(nuq,nur) vd dec 20 1 1k
setplot previous
wrdata noise_unit.txt onoise_spectrum

noise v(niq,nir) vd dec 20 1 1k
setplot previous
wrdata noise_input.txt onoise_spectrum

noise v(fsp,fsn) vb dec 20 1 1k
setplot previous
wrdata noise_buffer.txt inoise_spectrum
.endc
.end
