# outbuf: ck_wr edges over 20 ps at ss_hot

**Failure.** With a 12/15-fin slvt last stage (4/5-fin first stage), ck_wr measured 10-90 % edges
of 16.1 ps at tt and 12.3 to 12.8 ps at ff_cold, but 23.4 ps rising and 21.9 ps falling at ss_hot,
against 20 ps (benches/dev/dcc_tb.sp, 10 fF + kit BUFx4 + detector input).

**Cause.** The hand estimate (12 fF, ~30 uA per fin at ss_hot) left out the stage's own drain load
and the slower edge from its first stage.

**Fix.** Last stage 16/20 fins, first stage 5/6 fins.
