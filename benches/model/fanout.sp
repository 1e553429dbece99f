* ==================================================================================================
* fanout.sp   Idle blocks that load the bias lines as the filter does
* ==================================================================================================
*
* The tails' gates leak about 0.5 pA/um^2 into vbt, so the eight internal units of the filter pull
* the tail bias by 6% against the two of a bare unit bench. Each unit deck therefore adds idle
* blocks until vbt, vbti, vls, vlsi and IBIAS carry the filter's eight internal units, two input
* units, four cmfb and two buffers. Idle blocks sit on idle, a copy of vcm, so that their output
* currents never reach vcm itself.

.subckt idle_unit idle cmc vbt vls VDD VSS
xu   idle idle idle idle cmc VDD VSS vbt vls idle VDD VSS gm_unit
.ends idle_unit

.subckt idle_input cmi idle cmc vbt vls VDD VSS
xu   cmi cmi idle idle cmc VDD VSS vbt vls idle VDD VSS gm_input
.ends idle_input

.subckt idle_cmfb idle vcm ibias VDD VSS
xc   idle idle vcm cmc ibias VDD VSS cmfb
.ends idle_cmfb

.subckt idle_buffer idle ibias VDD VSS
xb   idle out ibias VDD VSS buffer
.ends idle_buffer
