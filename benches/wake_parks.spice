* ============================================================================
* wake_parks.spice : two short osc_pd pulses in OSC low phases
* ============================================================================

* Once the macro has settled, a bench one-shot lays two pulses over the
* counter's osc_pd, as the counter gives when pd falls just after its second
* falling edge. Each arm window lets exactly one falling OSC edge through a
* flip-flop, and the one-shot fires park_delay after that edge. The deck
* sets kick_start, kick_step, park_delay and the widths park_first and
* park_second in ns.

VARM  ARME  0    PWL(0 0 {kick_start} 0 {kick_start + edge} {vdd}
+                  {kick_start + 0.5*kick_step} {vdd} {kick_start + 0.5*kick_step + edge} 0
+                  {kick_start + kick_step} 0 {kick_start + kick_step + edge} {vdd}
+                  {kick_start + 1.5*kick_step} {vdd} {kick_start + 1.5*kick_step + edge} 0)
VWIDE WIDE  0    PWL(0 {park_first} {kick_start + 0.9*kick_step} {park_first}
+                  {kick_start + 0.9*kick_step + edge} {park_second})
VKL   KICKL 0    0

AKIN  [OSC ARME] [OSCD ARMED] KBRIN
AKNV  OSCD OSCND KINV
AKFE  ARMED OSCND NULL NULL FIRED NULL KDFF
AKOUT [FIRED] [FIRE] KBROUT
AKOE  FIRE WIDE 0 KICKE KONE
.model KBRIN  adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model KINV   d_inverter(rise_delay=1p fall_delay=1p)
.model KDFF   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model KBROUT dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model KONE   oneshot(cntl_array=[0 100] pw_array=[0 100n] clk_trig={vdd/2}
+                     pos_edge_trig=TRUE out_low=0 out_high={vdd} rise_time=100p
+                     fall_time=100p rise_delay={park_delay} fall_delay=1p retrig=FALSE)
