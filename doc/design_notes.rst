Design notes
============

Each entry records a failure met while the converter was built, its cause and
its fix.

Logic and co-simulation
-----------------------

Co-simulation library without a name
   ``ngspice vlnggen`` on the SystemVerilog sources wrote a library called
   ``.so``. The script takes the library's name from the first argument that
   ends in ``.v`` and found none. The Makefile now copies the sources into
   ``build/logic`` under a ``.v`` suffix, wrapper first.

Outputs unknown after reset in Icarus
   The first reset test saw every output unknown. Reset and clks were high
   from time zero, so no rising edge ever reached the asynchronous reset. The
   testbench now starts both low and raises them, as a real power-on reset
   does.

Code captured on eoc lost its last bit
   In the first logic the tenth ready stored code[0] and raised eoc on the
   same edge, so a user registering the code on eoc had no setup time. The
   output register now loads on the rising tenth ready and eoc rises on its
   falling edge. The logic bench reads the code at the rising eoc of every
   conversion.
