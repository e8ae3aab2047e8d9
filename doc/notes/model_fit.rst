=================================
Fitting the Gain Stages' Model
=================================

Failure
=======

The first fit of the Verilog-A model took each stage's load as its output
impedance at the top setting and solved one gm and one array conductance from
each setting's gain and source voltage. The gm so found rose from 14.7 mS at
setting 0 to 20.6 mS at setting 5 in every stage, and the model with one fitted
gm missed the top setting by about 0.6 dB a stage, 1.9 dB over the chain,
against the 0.5 dB of model_agreement. This was seen in the model bench's
block runs at tt (`signoff sim signoff/pga.toml model --corner tt` on the first
cut of measure/model_fit.py).

Cause
=====

The pair's output conductance and body effect load each side, and the
output impedance that they set grows with the degeneration, so an impedance
taken at one setting is wrong at the others. A fit of gm, gmb and gds from the
three pin voltages is singular, because those voltages span only two
dimensions over the settings.

Fix
===

The array conductance at each setting is now the current in the load, taken
from its drop over its own resistance (load drop over half the supply current
of the stage), divided by the voltage between the sources. With that, 1/A is a
straight line in 1/G to within 0.0002 dB over the six settings, and its slope
and intercept give an effective load and an effective gm. The stage gain is
then gm RL / (1 + gm / 2G) at every setting, with the output and body
conductance folded into RL and gm. The model then met the transistor channel
within 0.021 dB at tt and within 0.06 dB at ss_hot_res_bcs, ff_hot_low and
ff_hot_bcs (`signoff sim signoff/pga.toml model` at those corners, with the
model code of revision 937e1aa).
