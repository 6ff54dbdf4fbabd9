* bank_pins.spice : pin drivers and output loads of the bank benches
*==============================================================================

.include pins.spice

* tile address
xba4 a4 a4_src vddb 0 sg13g2_buf_2
xba5 a5 a5_src vddb 0 sg13g2_buf_2
