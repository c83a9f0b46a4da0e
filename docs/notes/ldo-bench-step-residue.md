# ldo dev deck: a step stimulus stayed on vc for the later transients

Cause: the step test put a PWL on the vc source; `alter vvc dc` later did not remove it, so the
ripple and ring-load transients ran at vc = 0.36 V and reported a 12 mV error.

Fix: vc is a DC/AC source in series with a separate step source, which is set back to 0 after the
step test.
