Column device stress
====================

.. This file is written by scripts/device_stress.py through make column_stress. Do not edit it.

The kit limits every sg13_hv device to 3.3 V across gate and channel (gate to source, gate to drain and drain
to source), and the column runs from VDD up to 3.6 V. A junction or gate against the bulk may see the full VDD.
This page gives the largest voltage that each device of the column sees between two of its terminals
during one whole-column transient, with the sequencer, the 35 level shifters and every analog block in place.
The same 3.3 V is applied between a MIM capacitor's plates and between a resistor's ends, which have no rating of
their own in the kit's files on this machine.

How it was run
--------------

The column bench ran at ff_hot through ``signoff sim`` on commit 149078b.
Its deck was then run again with ngspice in the same folder and with the same settings,
with ``.save all`` in place of the bench's ``.save`` line and a binary raw file written after ``run``.
The rerun printed the same figures as the bench's own run.
You can repeat both runs and this page with the following command, which exits with status 1 while any device exceeds the limit across gate and channel::

    make column_stress

The bench's run took 8 minutes and the rerun 8 minutes.

The transient runs to 58.6 us over 29556 time points.
Every kit device below ``xcol`` is included (536 devices),
with its terminals taken from the deck's subcircuits down to the kit's own subcircuits.
For a MOS device every pair of drain (d), gate (g), source (s) and bulk (b) is taken,
for a resistor both ends (1, 2) and the body terminal (bn), and for a MIM capacitor its two plates.
The voltages are those of the simulator's time points, so a peak between two points is not seen.
The 542 ideal capacitors and 3 ideal resistors of the wiring and its extraction are not kit devices and are left out,
as are the testbench's own devices (photodiode models, references and next stage).

Result
------

The largest voltage is 3.618 V, between the g and b terminals of
``xcol.xcore.xhold.x4`` (sample_hold) at 3.3527 us.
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
     - 3.618 V
     - ``xcol.xcore.xhold.x4``
     - 3.3527 us
   * - level_shifter
     - xncr
     - d-b
     - 35
     - 3.618 V
     - ``xcol.xls_sample.xncr``
     - 3.3527 us
   * - pixel4
     - x0
     - g-b
     - 4
     - 3.611 V
     - ``xcol.xcore.xpix0.x0``
     - 4.5581 us
   * - pixel4
     - x10
     - g-b
     - 4
     - 3.611 V
     - ``xcol.xcore.xpix1.x10``
     - 14.5544 us
   * - pixel4
     - x3
     - g-b
     - 4
     - 3.611 V
     - ``xcol.xcore.xpix0.x3``
     - 2.5550 us
   * - pixel4
     - x9
     - g-b
     - 4
     - 3.610 V
     - ``xcol.xcore.xpix3.x9``
     - 32.5605 us
   * - xfer_delay
     - xr
     - 1-bn, 2-bn
     - 1
     - 3.607 V
     - ``xcol.xcore.xdelay.xr``
     - 54.5532 us
   * - output_mirror
     - xmx
     - g-b
     - 1
     - 3.604 V
     - ``xcol.xcore.xout.xmx``
     - 57.4798 us
   * - level_shifter
     - xncl
     - d-b
     - 35
     - 3.600 V
     - ``xcol.xls_rst3.xncl``
     - 33.7578 us
   * - sample_hold
     - x1
     - g-b
     - 1
     - 3.600 V
     - ``xcol.xcore.xhold.x1``
     - 7.7550 us

Every one of these pairs is a terminal against the device's bulk or body, and none is across gate and channel.

Without the bulk and body terminals, the largest voltage is 3.149 V, between the
d and s terminals of ``xcol.xcore.xbias.x12`` (bias)
at 58.5580 us.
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
     - 3.618 V
     - ``xcol.xcore.xhold.x4``
     - g-b (``xcol.sample``, ``0``)
     - 3.3527 us
     - 2.905 V, ``xcol.xcore.xhold.x4`` g-s
   * - level_shifter
     - 420
     - 3.618 V
     - ``xcol.xls_sample.xncr``
     - d-b (``xcol.sample``, ``0``)
     - 3.3527 us
     - 2.632 V, ``xcol.xls_sample.xncr`` d-s
   * - pixel4
     - 48
     - 3.611 V
     - ``xcol.xcore.xpix0.x0``
     - g-b (``xcol.rst1``, ``0``)
     - 4.5581 us
     - 2.790 V, ``xcol.xcore.xpix0.x5`` d-g
   * - xfer_delay
     - 2
     - 3.607 V
     - ``xcol.xcore.xdelay.xr``
     - 1-bn (``xcol.xfer``, ``0``)
     - 54.5532 us
     - 2.929 V, ``xcol.xcore.xdelay.xr`` 1-2
   * - output_mirror
     - 6
     - 3.604 V
     - ``xcol.xcore.xout.xmx``
     - g-b (``xcol.xcore.xferd``, ``0``)
     - 57.4798 us
     - 2.990 V, ``xcol.xcore.xout.xmx`` d-g
   * - bias
     - 46
     - 3.149 V
     - ``xcol.xcore.xbias.x12``
     - d-s (``xcol.xcore.vcp``, ``vdd``)
     - 58.5580 us
     - 3.149 V, ``xcol.xcore.xbias.x12`` d-s
   * - idle_pixel
     - 2
     - 2.790 V
     - ``xcol.xcore.xidle.xmsel``
     - d-g (``xcol.xcore.cold``, ``xcol.selbd``)
     - 32.5592 us
     - 2.790 V, ``xcol.xcore.xidle.xmsel`` d-g
   * - column_amp
     - 5
     - 2.185 V
     - ``xcol.xcore.xamp.xmrsel``
     - g-b (``0``, ``xcol.xcore.tail``)
     - 0.5536 us
     - 1.468 V, ``xcol.xcore.xamp.xmrsel`` g-s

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
     - 3.618 V
     - 3.3527 us
   * - ``xcol.xls_sample.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.sample``, ``0``)
     - 3.618 V
     - 3.3527 us
   * - ``xcol.xcore.xpix0.x0``
     - sg13_hv_nmos
     - g-b (``xcol.rst1``, ``0``)
     - 3.611 V
     - 4.5581 us
   * - ``xcol.xls_rst1.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst1``, ``0``)
     - 3.611 V
     - 4.5581 us
   * - ``xcol.xcore.xpix1.x0``
     - sg13_hv_nmos
     - g-b (``xcol.rst5``, ``0``)
     - 3.611 V
     - 12.5566 us
   * - ``xcol.xls_rst5.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst5``, ``0``)
     - 3.611 V
     - 12.5566 us
   * - ``xcol.xcore.xpix1.x10``
     - sg13_hv_nmos
     - g-b (``xcol.rst6``, ``0``)
     - 3.611 V
     - 14.5544 us
   * - ``xcol.xls_rst6.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst6``, ``0``)
     - 3.611 V
     - 14.5544 us
   * - ``xcol.xcore.xpix0.x10``
     - sg13_hv_nmos
     - g-b (``xcol.rst2``, ``0``)
     - 3.611 V
     - 6.5605 us
   * - ``xcol.xls_rst2.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst2``, ``0``)
     - 3.611 V
     - 6.5605 us
   * - ``xcol.xcore.xpix2.x0``
     - sg13_hv_nmos
     - g-b (``xcol.rst9``, ``0``)
     - 3.611 V
     - 20.5548 us
   * - ``xcol.xls_rst9.xncr``
     - sg13_hv_nmos
     - d-b (``xcol.rst9``, ``0``)
     - 3.611 V
     - 20.5548 us

Devices with the largest voltage without bulk
---------------------------------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Terminals
     - Voltage
     - Time
   * - ``xcol.xcore.xbias.x12``
     - sg13_hv_pmos
     - d-s (``xcol.xcore.vcp``, ``vdd``)
     - 3.149 V
     - 58.5580 us
   * - ``xcol.xcore.xbias.x30``
     - sg13_hv_pmos
     - d-s (``vdd``, ``xcol.xcore.vcp``)
     - 3.149 V
     - 58.5580 us
   * - ``xcol.xcore.xbias.x15``
     - sg13_hv_pmos
     - d-s (``xcol.xcore.ped``, ``vdd``)
     - 2.996 V
     - 52.5623 us
   * - ``xcol.xcore.xout.xmx``
     - sg13_hv_nmos
     - d-g (``xcol.col``, ``xcol.xcore.xferd``)
     - 2.990 V
     - 8.5574 us
   * - ``xcol.xcore.xdelay.xr``
     - rhigh
     - 1-2 (``xcol.xfer``, ``xcol.xcore.xferd``)
     - 2.929 V
     - 14.5542 us
   * - ``xcol.xcore.xhold.x4``
     - sg13_hv_nmos
     - g-s (``xcol.sample``, ``xcol.col``)
     - 2.905 V
     - 58.6000 us
   * - ``xcol.xcore.xbias.x43``
     - sg13_hv_nmos
     - d-s (``xcol.xcore.xbias.vbd``, ``0``)
     - 2.840 V
     - 57.4610 us
   * - ``xcol.xcore.xhold.x1``
     - sg13_hv_nmos
     - d-g (``xcol.xcore.xhold.g``, ``xcol.sampleb``)
     - 2.815 V
     - 57.7559 us
   * - ``xcol.xcore.xidle.xmsel``
     - sg13_hv_pmos
     - d-g (``xcol.xcore.cold``, ``xcol.selbd``)
     - 2.790 V
     - 32.5592 us
   * - ``xcol.xcore.xpix0.x5``
     - sg13_hv_pmos
     - d-g (``xcol.xcore.cold``, ``xcol.selb3``)
     - 2.790 V
     - 58.5550 us
   * - ``xcol.xcore.xpix0.x6``
     - sg13_hv_pmos
     - d-g (``xcol.xcore.cold``, ``xcol.selb2``)
     - 2.789 V
     - 56.5565 us
   * - ``xcol.xcore.xpix0.x7``
     - sg13_hv_pmos
     - d-g (``xcol.xcore.cold``, ``xcol.selb1``)
     - 2.789 V
     - 54.5533 us
