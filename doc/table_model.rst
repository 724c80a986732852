.. Written by model/__main__.py from the model bench of the CI run of commit 1fb1050. Do not edit.

===============================================================  =======  ========  ========  ========
Figure                                                           Unit     tt        ss_cold   ff_hot
===============================================================  =======  ========  ========  ========
Settled output, model less transistors, worst of 1 to 5 pF       mV       0.007667  0.005847  0.004857
OTA Gm at vrst                                                   uS       315.1     356.6     245.3
Gm that gives the loop's time constant                           uS       371.8     425.9     279.9
OTA output current at Vid = 50 mV                                uA       66.08     52.75     44.77
Closed-loop time constant, Cs = 5 pF                             ns       149.4     137.6     188.3
Settling to 0.05%, Cs = 5 pF                                     us       0.8685    0.826     1.118
Slew, 20 to 80%, Cs = 5 pF                                       V/us     4.557     2.861     4.138
Charge injected into sns when ph1e opens                         fC       -0.4366   -0.3667   -0.5108
Charge injected into vout when ph1 opens, which the OTA removes  fC       -22.53    -21.81    -22.87
OTA input noise density at 1 MHz                                 nV/rtHz  25.59     22.07     30.08
Noise a sample, Cs = 5 pF, at the corner's temperature           fF rms   0.726     0.7109    0.7152
Cf                                                               pF       4         4.498     3.53
===============================================================  =======  ========  ========  ========
