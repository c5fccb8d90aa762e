Drawn core
==========

``kazmon_core`` is the only drawn block of the monitor. It holds the two floating
gates with their 394 cap_mim_m3_1 units and the PMOS input pair. One gdstk script,
``layout/kazmon_core.py``, draws it on the kit's layer numbers and writes
``build/kazmon_core.gds``. The GDS is never committed. ``make layout`` (part of
``make build``) writes it and prints the centroid offset of every group.

.. image:: kazmon_core_layout.png
   :alt: kazmon_core layout

The layout image is drawn from the GDS that ``make layout`` writes, by
``python3 layout/figures.py``.

Array
-----

Every unit is a 1.5 um x 1.5 um capm plate (5.45 fF by the kit's equation) on a
2.34 um met3 bottom plate, on a 3.3 um pitch. The pitch keeps each bottom plate
1.38 um from the next capm, which covers Magic's 1.34 um from capm to unrelated
met3 as well as the 1.2 um of rule capm.2b.

The two gates have a block each, 11 rows by 19 sites. The fgr block sits above
the array's axis and the fgf block below it, as its mirror image. A ring of 86
dummies surrounds both blocks, and 12 dummies fill each block's spare sites at
the ends of its first and last columns. Every dummy has both plates tied to its
own met4 pad, and the pads join a met4 frame on vss.

Within a block each group is built from pairs of sites that are point-symmetric
about the block's centre site, so every centroid is exactly the block centre.
Code 0 takes the centre site of the fgf block, and the fill takes it in the fgr
block. The bias units sit on one colour of a checkerboard and the input units
on the other, and the fgr block's bias sites are the mirror of the fgf block's.

.. image:: kazmon_core_allocation.png
   :alt: kazmon_core unit allocation

The allocation map is drawn from the script's own site map by
``python3 layout/figures.py``.

========  ======================  =====  ========================
Gate      Group (plate net)       Units  Centroid offset (um)
========  ======================  =====  ========================
fgr       rail (prail)            80     0.000, 0.000
fgr       fill (vss)              37     0.000, 0.000
fgr       bias (pbp)              80     0.000, 0.000
fgf       reference (pref)        100    0.000, 0.000
fgf       code bit 0 (pc0)        1      0.000, 0.000
fgf       code bit 1 (pc1)        2      0.000, 0.000
fgf       code bit 2 (pc2)        4      0.000, 0.000
fgf       code bit 3 (pc3)        8      0.000, 0.000
fgf       hysteresis (phys)       2      0.000, 0.000
fgf       bias (pbp)              80     0.000, 0.000
========  ======================  =====  ========================

The offsets are those printed by ``make layout``, in x and y from the centre of
the gate's own block.

Routing
-------

Each column of a block carries a 0.8 um met4 strap over the centres of its own
units, and the straps meet on the gate's met4 bus in the gap between the two
blocks. A column whose first sites are dummies is joined to its neighbour by a
short met4 bridge in a row gap. Every unit has the same via3 array, the same
strap over it and the same bottom plate, so a strap couples the same charge to
every unit's bottom plate and the coupling scales with the group sizes.

The bottom plates leave through a via2 at the right of each plate and a met2 jog,
both under the plate, to one of seven met1 tracks under the row. Each plate net
has a fixed track, and the bias and the input groups use tracks mirrored about
the plate centre. The tracks run out under the left dummy column to met2 buses on
the left of the array, where the plate ports are labelled. No plate wiring runs
under a gate's met4 outside the plates' own shadow, and the two gates' buses leave
to the right, away from the plate buses.

Input pair
----------

The pair is one row of 44 pfet_01v8 fingers (w = 5 um, l = 0.5 um) in one n-well:
two end dummies, 20 finger pairs in ABBA order (A on fgr, B on fgf), and two end
dummies. Two fingers share each drain and the sources are shared between
neighbouring pairs. The dummies have gate, source and drain on ``tail``, and the
well is tied to ``tail`` by a tap along the full length of the row, as in the
schematic. The fgr fingers meet on a poly bus above the row and the fgf fingers
on one below it, and the n-well covers both buses. The drain and tail buses are
met2 over the row itself, so no drain crosses a gate bus and each bus runs over
the fingers of both gates. A substrate tap under the pair is tied to the vss
frame.

Ports
-----

===========  =====  ==================================================
Port         Layer  Where
===========  =====  ==================================================
vdd          met1   Stub below the pair (no device of the core uses it)
vss          met2   Left bus, and met1 on the substrate tap
fgr, fgf     met4   Gate buses between the two blocks
tail         met2   Bus over the pair, labelled at its right end
d1           met2   Bus over the pair, labelled at its right end
d2           met2   Bus over the pair, labelled at its right end
prail, pbp   met2   Left buses
pref         met2   Left bus
pc0 to pc3   met2   Left buses
phys         met2   Left bus
===========  =====  ==================================================

The schematic, ``spice/kazmon_core.spice``, is written by ``spice/gen_core.py``
with the same dummy count. LVS drops the shorted dummies of both.

Checks
------

``signoff run signoff/kazmon_core.toml`` runs the kit's KLayout deck and Magic's
full rules (zero errors each), LVS, a capacitance-only extraction, and the core
row on the extracted netlist at the three corners. It also plants the layout
fault ``tests/faults/code3_pair_on_code2.patch``, which moves one pair of code-3
units to code 2, and LVS must refuse it.

The core bench, ``benches/core.sp``, runs the core with the bias, the
preamplifier and the switch block as transistors. Kit inverters on the rail drive
the phases. The rail starts at the corner supply, then sits 15 mV above the
threshold for one compare and 15 mV below it for a second. Each compare holds the
preamplifier (phi_h), releases the gates and moves the plates in the switch
block's order, and the gates are read 60 ns later. The figure is the rail level
at which both gates move by the same amount from their reset levels, interpolated
between the two compares, minus the threshold.

The table gives the figure on the extracted core from ``signoff run
signoff/kazmon_core.toml`` in the ``.ci/run`` of the README's results, and on
the schematic from ``signoff sim signoff/kazmon_core.toml core --schematic``,
run before the bias plates' pull-down resistor was shortened.

===============  ====  ===================  ===================
Corner           Code  Schematic (mV)       Extracted (mV)
===============  ====  ===================  ===================
tt, 27 C, 1.80   0     0.18                 0.64
tt, 27 C, 1.80   8     0.14                 0.89
tt, 27 C, 1.80   15    0.12                 1.27
ss, -40 C, 1.45  0     0.02                 0.42
ss, -40 C, 1.45  8     -0.03                0.60
ss, -40 C, 1.45  15    -0.05                0.93
ff, 125 C, 1.98  0     0.35                 0.87
ff, 125 C, 1.98  8     0.39                 1.30
ff, 125 C, 1.98  15    0.43                 1.84
===============  ====  ===================  ===================

The limit is 20 mV either way at every corner. Outside CI, the same bench on the
extracted core at the crossings ss, -40 C, 1.98 V with res and cap low, ff, 125 C,
1.45 V with res and cap high, and ss, 125 C, 1.45 V gave 0.43 to 1.69 mV over
codes 0, 8 and 15 (``signoff sim`` on a configuration with those three corners).
Moving the rail levels to 5 mV
either side of the threshold, or reading the gates at 75 ns, changed the figure
at ff, 125 C, code 15 by less than 0.01 mV.

Gate couplings
--------------

At the trip both gates return to their reset levels, so a gate's capacitance to a
fixed net only scales the gain. A coupling DX from a gate to a plate net that
moves shifts the trip by the plate's move times DX over the bias group's 436 fF
(80 units at tt), with the sign of the gate's side of the balance. The groups'
own couplings are large because every strap crosses its units' bottom plates,
but they cancel between the groups that balance each other. Only the sum is a
shift.

To print the table from the extracted netlist that the sign-off run leaves, run::

    python3 -m measure.core build/signoff/kazmon_core/netlists/kazmon_core.spice

The table below is that output for the extracted core of the run above, with a
tt unit (5.445 fF), Vref = 1.2 V and the flag clear. The hysteresis plates sit at
vss while the flag is clear, so they shift only the rising trip.

====  =====  =============  ==================  ==================  ===================
Gate  Plate  Coupling (fF)  Shift, code 0 (mV)  Shift, code 8 (mV)  Shift, code 15 (mV)
====  =====  =============  ==================  ==================  ===================
fgr   prail  33.297         -114.66             -123.83             -131.86
fgr   pbp    33.769         +116.28             +125.59             +133.73
fgr   pref   0.147          -0.41               -0.41               -0.41
fgr   pc0    0.000          +0.00               +0.00               +0.00
fgr   pc1    0.000          +0.00               +0.00               +0.00
fgr   pc2    0.000          +0.00               +0.00               +0.00
fgr   pc3    0.000          +0.00               +0.00               +0.00
fgr   phys   0.000          +0.00               +0.00               +0.00
fgf   prail  0.055          +0.19               +0.20               +0.22
fgf   pbp    33.630         -115.81             -125.07             -133.18
fgf   pref   41.698         +114.87             +114.87             +114.87
fgf   pc0    0.462          +0.00               +0.00               +1.27
fgf   pc1    0.867          +0.00               +0.00               +2.39
fgf   pc2    1.729          +0.00               +0.00               +4.76
fgf   pc3    3.422          +0.00               +9.43               +9.43
fgf   phys   0.912          +0.00               +0.00               +0.00
both  sum                   +0.47               +0.78               +1.22
====  =====  =============  ==================  ==================  ===================

The predicted sums agree with the difference between the extracted and the
schematic figures at tt (0.47, 0.75 and 1.16 mV at codes 0, 8 and 15). The largest
remaining term is the 0.47 fF by which fgr couples more to pbp than to prail.
