Column device stress
====================

.. This file is written by scripts/device_stress.py through make column_stress. Do not edit it.

The kit limits every sg13_hv device to 3.3 V across gate and channel (gate to source, gate to drain and drain
to source), and the column runs from VDD up to 3.6 V. A junction or gate against the bulk may see the full VDD.
This page gives the largest voltage that each device of the column sees between two of its terminals
during one whole-column transient, with the sequencer, the 34 level shifters and every analog block in place.

How it was run
--------------

The column bench ran at ff_hot through ``signoff sim`` on commit 4e312cc.
Its deck was then run again with ngspice in the same folder and with the same settings,
with ``.save all`` in place of the bench's ``.save`` line and a binary raw file written after ``run``.
The rerun printed the same figures as the bench's own run.
You can repeat both runs and this page with the following command, which exits with status 1 while any device exceeds the limit across gate and channel::

    make column_stress

The bench's run took 7 minutes and the rerun 6 minutes.

The transient runs to 56.6 us over 31274 time points.
Every kit device below ``xcol`` is included (503 devices),
with its terminals taken from the deck's subcircuits down to the kit's own subcircuits.
For a MOS device every pair of drain (d), gate (g), source (s) and bulk (b) is taken,
for a resistor both ends (1, 2) and the body terminal (bn), and for a MIM capacitor its two plates.
The voltages are those of the simulator's time points, so a peak between two points is not seen.
The 19 ideal wiring capacitors of the estimated loads are not kit devices and are left out,
as are the testbench's own devices (photodiode models, references and next stage).

Result
------

The largest voltage is 3.613 V, between the g and b terminals of
``xcol.xcore.xpix0.xmrst0`` (pixel4) at 0.5535 us.
87 devices exceed 3.3 V between some two terminals. They are listed below by their name in their cell and the terminals above 3.3 V.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Terminals
     - Instances
     - Largest
     - Worst instance
     - Time
   * - pixel4
     - xmrst0
     - g-b
     - 4
     - 3.613 V
     - ``xcol.xcore.xpix0.xmrst0``
     - 0.5535 us
   * - level_shifter
     - xncr
     - d-b
     - 34
     - 3.613 V
     - ``xcol.xls_rst0.xncr``
     - 0.5535 us
   * - pixel4
     - xmrst2
     - g-b
     - 4
     - 3.613 V
     - ``xcol.xcore.xpix0.xmrst2``
     - 0.5535 us
   * - pixel4
     - xmrst1
     - g-b
     - 4
     - 3.613 V
     - ``xcol.xcore.xpix0.xmrst1``
     - 0.5535 us
   * - pixel4
     - xmrst3
     - g-b
     - 4
     - 3.613 V
     - ``xcol.xcore.xpix1.xmrst3``
     - 0.5535 us
   * - sample_hold
     - xms
     - g-b
     - 1
     - 3.609 V
     - ``xcol.xcore.xhold.xms``
     - 7.3555 us
   * - output_mirror
     - xmx
     - g-b
     - 1
     - 3.607 V
     - ``xcol.xcore.xout.xmx``
     - 8.5555 us
   * - level_shifter
     - xncl
     - d-b
     - 34
     - 3.603 V
     - ``xcol.xls_xfer.xncl``
     - 0.5535 us
   * - sample_hold
     - xmd
     - g-b
     - 1
     - 3.600 V
     - ``xcol.xcore.xhold.xmd``
     - 15.5594 us

Every one of these pairs is a terminal against the device's bulk or body, and none is across gate and channel.

Without the bulk and body terminals, the largest voltage is 3.143 V, between the
d and s terminals of ``xcol.xcore.xbias.xmb2`` (bias)
at 7.3568 us.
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
   * - pixel4
     - 48
     - 3.613 V
     - ``xcol.xcore.xpix0.xmrst0``
     - g-b (``xcol.rst0``, ``0``)
     - 0.5535 us
     - 2.607 V, ``xcol.xcore.xpix0.xmsel2`` d-g
   * - level_shifter
     - 408
     - 3.613 V
     - ``xcol.xls_rst0.xncr``
     - d-b (``xcol.rst0``, ``0``)
     - 0.5535 us
     - 2.642 V, ``xcol.xls_xfer.xncr`` d-s
   * - sample_hold
     - 5
     - 3.609 V
     - ``xcol.xcore.xhold.xms``
     - g-b (``xcol.sample``, ``0``)
     - 7.3555 us
     - 2.809 V, ``xcol.xcore.xhold.xms`` g-s
   * - output_mirror
     - 4
     - 3.607 V
     - ``xcol.xcore.xout.xmx``
     - g-b (``xcol.xfer``, ``0``)
     - 8.5555 us
     - 3.017 V, ``xcol.xcore.xout.xmx`` d-g
   * - bias
     - 33
     - 3.143 V
     - ``xcol.xcore.xbias.xmb2``
     - d-s (``xcol.xcore.vcp``, ``vdd``)
     - 7.3568 us
     - 3.143 V, ``xcol.xcore.xbias.xmb2`` d-s
   * - column_amp
     - 5
     - 2.554 V
     - ``xcol.xcore.xamp.xmrsel``
     - g-s (``0``, ``xcol.xcore.tail``)
     - 0.5535 us
     - 2.554 V, ``xcol.xcore.xamp.xmrsel`` g-s

Devices with the largest voltage
--------------------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Terminals
     - Voltage
     - Time
   * - ``xcol.xcore.xpix0.xmrst0``
     - sg13_hv_nmos
     - g-b (``xcol.rst0``, ``0``)
     - 3.613 V
     - 0.5535 us
   * - ``xcol.xls_rst0.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst0``, ``0``)
     - 3.613 V
     - 0.5535 us
   * - ``xcol.xcore.xpix0.xmrst2``
     - sg13_hv_nmos
     - g-b (``xcol.rst2``, ``0``)
     - 3.613 V
     - 0.5535 us
   * - ``xcol.xls_rst2.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst2``, ``0``)
     - 3.613 V
     - 0.5535 us
   * - ``xcol.xcore.xpix0.xmrst1``
     - sg13_hv_nmos
     - g-b (``xcol.rst1``, ``0``)
     - 3.613 V
     - 0.5535 us
   * - ``xcol.xls_rst1.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst1``, ``0``)
     - 3.613 V
     - 0.5535 us
   * - ``xcol.xcore.xpix2.xmrst2``
     - sg13_hv_nmos
     - g-b (``xcol.rst10``, ``0``)
     - 3.613 V
     - 0.5535 us
   * - ``xcol.xls_rst10.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst10``, ``0``)
     - 3.613 V
     - 0.5535 us
   * - ``xcol.xcore.xpix1.xmrst3``
     - sg13_hv_nmos
     - g-b (``xcol.rst7``, ``0``)
     - 3.613 V
     - 0.5535 us
   * - ``xcol.xls_rst7.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst7``, ``0``)
     - 3.613 V
     - 0.5535 us
   * - ``xcol.xcore.xpix3.xmrst1``
     - sg13_hv_nmos
     - g-b (``xcol.rst13``, ``0``)
     - 3.613 V
     - 0.5535 us
   * - ``xcol.xls_rst13.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst13``, ``0``)
     - 3.613 V
     - 0.5535 us

Devices with the largest voltage without bulk
---------------------------------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Terminals
     - Voltage
     - Time
   * - ``xcol.xcore.xbias.xmb2``
     - sg13_hv_pmos
     - d-s (``xcol.xcore.vcp``, ``vdd``)
     - 3.143 V
     - 7.3568 us
   * - ``xcol.xcore.xout.xmx``
     - sg13_hv_nmos
     - d-g (``xcol.col``, ``xcol.xfer``)
     - 3.017 V
     - 2.5531 us
   * - ``xcol.xcore.xbias.xmp``
     - sg13_hv_pmos
     - d-s (``xcol.xcore.ped``, ``vdd``)
     - 3.017 V
     - 2.5539 us
   * - ``xcol.xcore.xbias.xmn1``
     - sg13_hv_nmos
     - d-s (``xcol.xcore.xbias.vbd``, ``0``)
     - 2.838 V
     - 32.5759 us
   * - ``xcol.xcore.xhold.xms``
     - sg13_hv_nmos
     - g-s (``xcol.sample``, ``xcol.xcore.xhold.g``)
     - 2.809 V
     - 55.3528 us
   * - ``xcol.xcore.xhold.xmd``
     - sg13_hv_nmos
     - d-g (``xcol.xcore.xhold.g``, ``xcol.sampleb``)
     - 2.800 V
     - 55.5610 us
   * - ``xcol.xls_xfer.xncr``
     - sg13_hv_nmos
     - d-s (``xcol.xfer``, ``xcol.xls_xfer.inbb``)
     - 2.642 V
     - 32.5556 us
   * - ``xcol.xls_sample.xncr``
     - sg13_hv_nmos
     - d-s (``xcol.sample``, ``xcol.xls_sample.inbb``)
     - 2.623 V
     - 3.3564 us
   * - ``xcol.xls_selb15.xncr``
     - sg13_hv_nmos
     - d-s (``xcol.selb15``, ``xcol.xls_selb15.inbb``)
     - 2.623 V
     - 30.5554 us
   * - ``xcol.xls_selb3.xncr``
     - sg13_hv_nmos
     - d-s (``xcol.selb3``, ``xcol.xls_selb3.inbb``)
     - 2.623 V
     - 56.5583 us
   * - ``xcol.xls_selb2.xncr``
     - sg13_hv_nmos
     - d-s (``xcol.selb2``, ``xcol.xls_selb2.inbb``)
     - 2.623 V
     - 4.5572 us
   * - ``xcol.xls_selb1.xncr``
     - sg13_hv_nmos
     - d-s (``xcol.selb1``, ``xcol.xls_selb1.inbb``)
     - 2.623 V
     - 52.5598 us
