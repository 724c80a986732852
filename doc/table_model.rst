.. Written by model/__main__.py from the model bench of CI run on a clean clone of commit f215e67. Do not edit.

===============================================================  =======  ========  ========  ========
Figure                                                           Unit     tt        ss_cold   ff_hot
===============================================================  =======  ========  ========  ========
Settled output, model less transistors, worst of 1 to 5 pF       mV       0.006861  0.007458  0.004948
OTA Gm at vrst                                                   uS       276.9     302.1     235.3
Gm that gives the loop's time constant                           uS       383.5     422.5     312.9
OTA output current at Vid = 50 mV                                uA       67.24     54.38     47.07
Closed-loop time constant, Cs = 5 pF                             ns       144.8     138.7     168.5
Settling to 0.05%, Cs = 5 pF                                     us       0.8495    0.835     1
Slew, 20 to 80%, Cs = 5 pF                                       V/us     4.988     3.177     4.946
Charge injected into sns when ph1e opens                         fC       -0.4366   -0.3667   -0.5108
Charge injected into vout when ph1 opens, which the OTA removes  fC       -16.48    -15.15    -18.25
OTA input noise density at 1 MHz                                 nV/rtHz  28.31     24.63     32.59
Noise a sample, Cs = 5 pF, at the corner's temperature           fF rms   0.7967    0.7739    0.7928
Cf                                                               pF       4         4.498     3.53
===============================================================  =======  ========  ========  ========
