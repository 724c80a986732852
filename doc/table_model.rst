.. Written by model/__main__.py from the model bench of the CI run of commit 741532e. Do not edit.

===============================================================  =======  ========  ========  =======
Figure                                                           Unit     tt        ss_cold   ff_hot
===============================================================  =======  ========  ========  =======
Settled output, model less transistors, worst of 1 to 5 pF       mV       0.004689  0.006902  0.00486
OTA Gm at vrst                                                   uS       313.8     355.3     244
Gm that gives the loop's time constant                           uS       438.2     506.9     319.1
OTA output current at Vid = 50 mV                                uA       63.74     50        44.65
Closed-loop time constant, Cs = 5 pF                             ns       126.7     115.6     165.2
Settling to 0.05%, Cs = 5 pF                                     us       0.7385    0.6975    0.982
Slew, 20 to 80%, Cs = 5 pF                                       V/us     5.262     3.237     4.761
Charge injected into sns when ph1e opens                         fC       -0.4366   -0.3667   -0.5108
Charge injected into vout when ph1 opens, which the OTA removes  fC       -22.53    -21.81    -22.87
OTA input noise density at 1 MHz                                 nV/rtHz  25.57     22.05     30.05
Noise a sample, Cs = 5 pF, at the corner's temperature           fF rms   0.7675    0.7532    0.7448
Cf                                                               pF       4         4.498     3.53
===============================================================  =======  ========  ========  =======
