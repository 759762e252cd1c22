.. ----------------------------------------------------------------------------
.. failures.rst  Design failures met while building the channel
.. ----------------------------------------------------------------------------

=============
Design faults
=============

Each entry gives the failure as it was seen in simulation, its cause and the fix that the design
now carries.

1 DAC
=====

1.1 Code 1 gave 0.17 uA
-----------------------
The first DAC drew each bit as a single device of 2, 4 ... 64 um width. Into 0.55 V at tt the
code 1 current was 0.17 uA against 0.1 uA, because the narrow 2 um device fell in a different
width bin of the kit's model than the wide ones. Every bit is now built of 2 um fingers (nf equal
to the weight), so all units share one model bin. Code 1 then gave 0.1004 uA at tt.

1.2 Code 0 leaked 0.1 uA at ff_hot
----------------------------------
The bit switches were minimum-length PMOS devices. At ff, 70 C their off leakage into the
reference branch was 0.1 uA, a whole LSB. The switches are now 1 um long, and code 0 gives
picoamperes at every corner.
