.. Written by model/__main__.py from the model bench of CI run on a clean clone of commit 362fa67. Do not edit.

===============================================================  =======  ========  ========  ========
Figure                                                           Unit     tt        ss_cold   ff_hot
===============================================================  =======  ========  ========  ========
Settled output, model less transistors, worst of 1 to 5 pF       mV       0.007975  0.007853  0.009619
OTA Gm at vrst                                                   uS       276.5     301.5     235.1
Gm that gives the loop's time constant                           uS       384.1     423.1     313.6
OTA output current at Vid = 50 mV                                uA       67.22     54.38     47.17
Closed-loop time constant, Cs = 5 pF                             ns       144.5     138.5     168.1
Settling to 0.05%, Cs = 5 pF                                     us       0.8485    0.834     0.9975
Slew, 20 to 80%, Cs = 5 pF                                       V/us     4.988     3.177     4.946
Charge injected into sns when ph1e opens                         fC       -0.4366   -0.3667   -0.5108
Charge injected into vout when ph1 opens, which the OTA removes  fC       -16.48    -15.15    -18.27
OTA input noise density at 1 MHz                                 nV/rtHz  28.33     24.64     32.62
Noise a sample, Cs = 5 pF, at the corner's temperature           fF rms   0.7977    0.7748    0.794
Cf                                                               pF       4         4.498     3.53
===============================================================  =======  ========  ========  ========
