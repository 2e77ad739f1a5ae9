Noise estimate
==============

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the sense amplifier is an estimate from ``.noise`` at operating points, not a simulation of the clocked circuit. benches/noise.sp holds the drawn row (extracted) and reads amplifier 0. It is run outside CI by ``make noise`` (``signoff sim crossings/biorix.toml noise --corner tt,ss_cold,ff_hot``).

Method
------

The preamplifier is taken at balance with sense enable low, its data lines fed through the bench's rppd and 50 fF. Its differential output noise is integrated from 1 kHz to 100 GHz, well past its own corner, because the latch samples that output at sense enable and sees all of it. Dividing by the preamplifier's gain at 1 kHz refers it to the input.

The latch is taken through one of its input devices (18/0.3 um) biased as it is when sense enable rises: gate at the preamplifier's output level, source at ground, drain loaded by a noiseless resistor. Its input-referred noise is integrated up to 1/t, where t is the time from sense enable to Q in a second read of the same deck, measured in a transient with a 20 mV split. The latch integrates for only part of that time, so the band is wide rather than narrow. The pair's two devices add in power, and the result is divided by the preamplifier's gain.

Both parts add in power. The bench's own source resistors are included, so the figure errs high.

The kit's rppd makes thermal noise in ``.noise``: a lone rppd into 1 pF gives a density within 0.1 % of sqrt(4kTR) at every corner run (rppd_noise_ratio = 1).

Results
-------

From ``make noise`` on the commit that adds this page (2026-12-25), extracted row:

=========  ==============  ==========  ===================  =================  ===========
Corner     Preamp gain     Latch band  Preamplifier (uV)    Latch (uV)         Total (uV)
=========  ==============  ==========  ===================  =================  ===========
tt         2.25            1.47 GHz    242                  276                366
ss_cold    2.08            0.91 GHz    218                  177                281
ff_hot     2.06            2.02 GHz    279                  463                540
=========  ==============  ==========  ===================  =================  ===========

At its largest, 0.54 mV rms at ff_hot, the noise is about a sixth of the offset's sigma of the extracted row there (3.09 mV over 30 samples of the redrawn row, ``signoff sim signoff/sense_row.toml offset --corner ff_hot``, 2026-12-26) and a hundredth of the 60 mV split that bitline_split guarantees, so it adds about 3 % to the offset in power and does not bear on a read. The noise figures were taken on the row before it was redrawn.
