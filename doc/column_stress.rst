Column device stress
====================

.. This file is written by scripts/device_stress.py through make column_stress. Do not edit it.

The kit limits every sg13_hv device to 3.3 V across gate and channel (gate to source, gate to drain and drain
to source), and the column runs from VDD up to 3.6 V. A junction or gate against the bulk may see the full VDD.
This page gives the largest voltage that each device of the column sees between two of its terminals
during one whole-column transient, with the sequencer, the 35 level shifters and every analog block in place.
The same 3.3 V is applied between a MIM capacitor's plates and between a resistor's ends, which have no rating of
their own in the kit's files on this machine.
The kit's LV devices, in the column's two VDDD inverters, are reported and not judged, because the kit's files on
this machine give them no rating. They run on VDDD, at most 1.32 V.

How it was run
--------------

The column bench ran at ff_hot through ``signoff sim`` on commit 6e89163.
Its deck was then run again with ngspice in the same folder and with the same settings,
with ``.save all`` in place of the bench's ``.save`` line and a binary raw file written after ``run``.
The rerun printed the same figures as the bench's own run.
You can repeat both runs and this page with the following command, which exits with status 1 while any device exceeds the limit across gate and channel::

    make column_stress

The bench's run took 6 minutes and the rerun 6 minutes.

The transient runs to 58.6 us over 32701 time points.
Every kit device below ``xcol`` is included (541 devices),
with its terminals taken from the deck's subcircuits down to the kit's own subcircuits.
For a MOS device every pair of drain (d), gate (g), source (s) and bulk (b) is taken,
for a resistor both ends (1, 2) and the body terminal (bn), and for a MIM capacitor its two plates.
The voltages are those of the simulator's time points, so a peak between two points is not seen.
The 517 ideal capacitors and 3 ideal resistors of the wiring and its extraction are not kit devices and are left out,
as are the testbench's own devices (photodiode models, references and next stage).

Result
------

The largest voltage is 3.671 V, between the g and b terminals of
``xcol.xcore.xhold.x4`` (sample_hold) at 1.3537 us.
90 devices exceed 3.3 V between some two terminals. They are listed below by their name in their cell and the terminals above 3.3 V.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Terminals
     - Instances
     - Largest
     - Worst instance
     - Time
   * - sample_hold
     - x4
     - g-b
     - 1
     - 3.671 V
     - ``xcol.xcore.xhold.x4``
     - 1.3537 us
   * - level_shifter
     - xncr
     - d-b
     - 35
     - 3.671 V
     - ``xcol.xls_sample.xncr``
     - 1.3537 us
   * - pixel4
     - x9
     - g-b
     - 4
     - 3.612 V
     - ``xcol.xcore.xpix3.x9``
     - 32.5609 us
   * - pixel4
     - x0
     - g-b
     - 4
     - 3.612 V
     - ``xcol.xcore.xpix0.x0``
     - 4.5595 us
   * - pixel4
     - x10
     - g-b
     - 4
     - 3.612 V
     - ``xcol.xcore.xpix1.x10``
     - 14.5614 us
   * - pixel4
     - x3
     - g-b
     - 4
     - 3.612 V
     - ``xcol.xcore.xpix1.x3``
     - 10.5603 us
   * - level_shifter
     - xncl
     - d-b
     - 35
     - 3.608 V
     - ``xcol.xls_selbd.xncl``
     - 57.4626 us
   * - xfer_delay
     - xr
     - 1-bn, 2-bn
     - 1
     - 3.602 V
     - ``xcol.xcore.xdelay.xr``
     - 24.5553 us
   * - output_mirror
     - xmx
     - g-b
     - 1
     - 3.602 V
     - ``xcol.xcore.xout.xmx``
     - 57.5138 us
   * - sample_hold
     - x3
     - g-b
     - 1
     - 3.600 V
     - ``xcol.xcore.xhold.x3``
     - 29.7620 us

Every one of these pairs is a terminal against the device's bulk or body, and none is across gate and channel.

Without the bulk and body terminals, the largest voltage is 3.147 V, between the
d and s terminals of ``xcol.xbias.x10`` (bias)
at 58.5633 us.
No device exceeds 3.3 V across gate and channel alone.

Largest voltage in each block
-----------------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Largest
     - Device
     - Terminals
     - Time
     - Largest without bulk
   * - sample_hold
     - 7
     - 3.671 V
     - ``xcol.xcore.xhold.x4``
     - g-b (``xcol.sample``, ``0``)
     - 1.3537 us
     - 2.901 V, ``xcol.xcore.xhold.x4`` d-g
   * - level_shifter
     - 420
     - 3.671 V
     - ``xcol.xls_sample.xncr``
     - d-b (``xcol.sample``, ``0``)
     - 1.3537 us
     - 2.707 V, ``xcol.xls_xfer.xncl`` d-s
   * - pixel4
     - 48
     - 3.612 V
     - ``xcol.xcore.xpix3.x9``
     - g-b (``xcol.rst15``, ``0``)
     - 32.5609 us
     - 2.791 V, ``xcol.xcore.xpix0.x11`` d-g
   * - xfer_delay
     - 2
     - 3.602 V
     - ``xcol.xcore.xdelay.xr``
     - 1-bn (``xcol.xfer``, ``0``)
     - 24.5553 us
     - 2.933 V, ``xcol.xcore.xdelay.xr`` 1-2
   * - output_mirror
     - 8
     - 3.602 V
     - ``xcol.xcore.xout.xmx``
     - g-b (``xcol.xcore.xferd``, ``0``)
     - 57.5138 us
     - 2.996 V, ``xcol.xcore.xout.xmp`` d-s
   * - bias
     - 31
     - 3.147 V
     - ``xcol.xbias.x10``
     - d-s (``xcol.vcp``, ``vdd``)
     - 58.5633 us
     - 3.147 V, ``xcol.xbias.x10`` d-s
   * - column_amp
     - 19
     - 2.995 V
     - ``xcol.xcore.xamp.xmjc``
     - d-b (``xcol.col``, ``vdd``)
     - 32.5610 us
     - 2.187 V, ``xcol.xcore.xamp.xmjc`` d-s
   * - idle_pixel
     - 2
     - 2.786 V
     - ``xcol.xcore.xidle.xmsel``
     - d-g (``xcol.xcore.cold``, ``xcol.selbd``)
     - 14.5608 us
     - 2.786 V, ``xcol.xcore.xidle.xmsel`` d-g
   * - sg13g2_inv_1
     - 4
     - 1.323 V
     - ``xcol.xinv_selbd.xn0``
     - d-s (``xcol.selbdi``, ``0``)
     - 0.5523 us
     - 1.323 V, ``xcol.xinv_selbd.xn0`` d-s

Devices with the largest voltage
--------------------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Terminals
     - Voltage
     - Time
   * - ``xcol.xcore.xhold.x4``
     - sg13_hv_nmos
     - g-b (``xcol.sample``, ``0``)
     - 3.671 V
     - 1.3537 us
   * - ``xcol.xls_sample.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.sample``, ``0``)
     - 3.671 V
     - 1.3537 us
   * - ``xcol.xcore.xpix3.x9``
     - sg13_hv_nmos
     - g-b (``xcol.rst15``, ``0``)
     - 3.612 V
     - 32.5609 us
   * - ``xcol.xls_rst15.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst15``, ``0``)
     - 3.612 V
     - 32.5609 us
   * - ``xcol.xcore.xpix0.x0``
     - sg13_hv_nmos
     - g-b (``xcol.rst1``, ``0``)
     - 3.612 V
     - 4.5595 us
   * - ``xcol.xls_rst1.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst1``, ``0``)
     - 3.612 V
     - 4.5595 us
   * - ``xcol.xcore.xpix1.x0``
     - sg13_hv_nmos
     - g-b (``xcol.rst5``, ``0``)
     - 3.612 V
     - 12.5536 us
   * - ``xcol.xls_rst5.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst5``, ``0``)
     - 3.612 V
     - 12.5536 us
   * - ``xcol.xcore.xpix2.x0``
     - sg13_hv_nmos
     - g-b (``xcol.rst9``, ``0``)
     - 3.612 V
     - 20.5604 us
   * - ``xcol.xls_rst9.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst9``, ``0``)
     - 3.612 V
     - 20.5604 us
   * - ``xcol.xcore.xpix1.x10``
     - sg13_hv_nmos
     - g-b (``xcol.rst6``, ``0``)
     - 3.612 V
     - 14.5614 us
   * - ``xcol.xls_rst6.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst6``, ``0``)
     - 3.612 V
     - 14.5614 us

Devices with the largest voltage without bulk
---------------------------------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Terminals
     - Voltage
     - Time
   * - ``xcol.xbias.x10``
     - sg13_hv_pmos
     - d-s (``xcol.vcp``, ``vdd``)
     - 3.147 V
     - 58.5633 us
   * - ``xcol.xbias.x20``
     - sg13_hv_pmos
     - d-s (``vdd``, ``xcol.vcp``)
     - 3.147 V
     - 58.5633 us
   * - ``xcol.xcore.xout.xmp``
     - sg13_hv_pmos
     - d-s (``xcol.xcore.xout.mo``, ``vdd``)
     - 2.996 V
     - 52.5630 us
   * - ``xcol.xcore.xout.xmx``
     - sg13_hv_nmos
     - g-s (``xcol.xcore.xferd``, ``xcol.xcore.xout.mo``)
     - 2.989 V
     - 8.5538 us
   * - ``xcol.xcore.xdelay.xr``
     - rhigh
     - 1-2 (``xcol.xfer``, ``xcol.xcore.xferd``)
     - 2.933 V
     - 16.5571 us
   * - ``xcol.xcore.xhold.x4``
     - sg13_hv_nmos
     - d-g (``xcol.col``, ``xcol.sample``)
     - 2.901 V
     - 58.6000 us
   * - ``xcol.xbias.x29``
     - sg13_hv_nmos
     - d-s (``xcol.xbias.vbd``, ``0``)
     - 2.839 V
     - 32.5623 us
   * - ``xcol.xcore.xhold.x3``
     - sg13_hv_nmos
     - d-g (``xcol.xcore.xhold.g``, ``xcol.sampleb``)
     - 2.814 V
     - 57.7603 us
   * - ``xcol.xcore.xpix0.x11``
     - sg13_hv_pmos
     - d-g (``xcol.xcore.cold``, ``xcol.selb0``)
     - 2.791 V
     - 0.5536 us
   * - ``xcol.xcore.xpix1.x5``
     - sg13_hv_pmos
     - d-g (``xcol.xcore.cold``, ``xcol.selb7``)
     - 2.790 V
     - 0.5541 us
   * - ``xcol.xcore.xpix2.x5``
     - sg13_hv_pmos
     - d-g (``xcol.xcore.cold``, ``xcol.selb11``)
     - 2.790 V
     - 0.5541 us
   * - ``xcol.xcore.xpix3.x5``
     - sg13_hv_pmos
     - d-g (``xcol.xcore.cold``, ``xcol.selb15``)
     - 2.790 V
     - 0.5541 us
