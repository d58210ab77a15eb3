* a loop with a soft driver at its break: 1 mS into 1 MOhm and 1 pF, then -2
* behind 100 kOhm driving 1 pF; loop gain 2000 / ((1 + s 1 us) (1 + s 0.1 us)),
* phase margin 4.46 deg
gforward 0 first cmcg 0 1m
rfirst first 0 1meg
cfirst first 0 1p
ereturn drive 0 first 0 -2
rsource drive cmc 100k
cload cmcg 0 1p
