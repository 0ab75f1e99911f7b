* Chop clock
* The deck must set .param vdd; .param lines after this include can change fchop, tdead and
* toverlap. The phases start in phase 2 and change into phase 1 at 1 / (4 fchop).
.param fchop=50k tdead=20n toverlap=10n

* Delays of the four edges of a change after the edge of the square wave
.param chop_centre={max(tdead, toverlap) / 2}
.param chop_ph_break={max(chop_centre - tdead / 2, 1p)}
.param chop_ph_make={max(chop_centre + tdead / 2, 1p)}
.param chop_pm_make={max(chop_centre - toverlap / 2, 1p)}
.param chop_pm_break={max(chop_centre + toverlap / 2, 1p)}

* Master clock at twice the chop frequency, halved into a square wave of exactly 50 % duty
achop_master 0 chop_master chop_oscillator
.model chop_oscillator d_osc(cntl_array=[-1 1] freq_array=[{2 * fchop} {2 * fchop}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
achop_divider chop_square_n chop_master NULL NULL chop_square chop_square_n chop_divider
.model chop_divider d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)

* Delayed copies of the square wave
achop_ph_break chop_square chop_ph_break chop_delay_ph_break
achop_ph_make chop_square chop_ph_make chop_delay_ph_make
achop_pm_make chop_square chop_pm_make chop_delay_pm_make
achop_pm_break chop_square chop_pm_break chop_delay_pm_break
.model chop_delay_ph_break d_buffer(rise_delay={chop_ph_break} fall_delay={chop_ph_break})
.model chop_delay_ph_make d_buffer(rise_delay={chop_ph_make} fall_delay={chop_ph_make})
.model chop_delay_pm_make d_buffer(rise_delay={chop_pm_make} fall_delay={chop_pm_make})
.model chop_delay_pm_break d_buffer(rise_delay={chop_pm_break} fall_delay={chop_pm_break})

* Non-overlap for CH1, overlap for CH2
achop_ph1 [chop_ph_break chop_ph_make] chop_ph1 chop_and
achop_ph2 [chop_ph_break chop_ph_make] chop_ph2 chop_nor
achop_pm1 [chop_pm_make chop_pm_break] chop_pm1 chop_or
achop_pm2 [chop_pm_make chop_pm_break] chop_pm2 chop_nand
.model chop_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model chop_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model chop_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model chop_nand d_nand(rise_delay=1e-12 fall_delay=1e-12)

* Phases at supply levels
achop_outputs [chop_ph1 chop_ph2 chop_pm1 chop_pm2] [ph1 ph2 pm1 pm2] chop_dac
.model chop_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n)
