Design notes
============

Each design failure met while building BOUTS, with its cause and fix, and the figures that later
work rests on. Every figure names the run that made it and whether it comes from the schematic, an
extracted layout or the model.

Filter network
--------------

Wake clamp stuck on
   The first network held the C1 clamp closed in normal operation. A scratch AC run of the network
   around an ideal amplifier (not a product bench) gave a corner of 19 kHz in the narrow range and
   97 kHz in the wide range. The pulse logic had its NOR output and inverter output named the wrong
   way round, so ``clamp`` was the complement of the intended pulse. The NOR now drives ``clamp``
   directly and the inverter makes ``clampb``. The same scratch run then gave 0.995 MHz and 3.90 MHz
   at tt, 0.81 to 0.83 MHz and 3.14 to 3.23 MHz at ss, and 1.21 to 1.24 MHz and 4.75 to 4.90 MHz at
   ff (schematic network, ideal amplifier), which leaves room for the op-amp's own shift.
