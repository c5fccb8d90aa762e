Drawn blocks
============

Every analog block of the monitor is drawn: the floating-gate core, the switch
block, the preamplifier, the latch and the bias. Each has one gdstk script in
``layout/`` that places its devices and draws its straps where the script says,
on the kit's layer numbers, with no router or generator library. What every
script needs (the layers, the MOS device with its contacts and poly head, a row
of fingers with split heads, the taps and wells, the via stack, the MIM unit
and the res_high_po segment) is in ``layout/kazmon_kit.py``. ``make layout``
(part of ``make build``) writes ``build/kazmon_NAME.gds`` for each block; the
GDS is never committed. ``make figures`` draws the pictures below from it.

.. image:: kazmon_blocks_layout.png
   :alt: the five drawn blocks at one scale

Each block has a configuration of kind analog, ``signoff/kazmon_NAME.toml``,
which includes the block's locked limits file and runs DRC in KLayout and
Magic, LVS, a capacitance-only extraction and the block's own row on its
extraction at the three sign-off corners. ``signoff/kazmon.toml`` gives the
core, the switch block and the preamplifier their layouts, so every
whole-circuit bench, the model's block runs and the planted circuit faults
simulate those three extractions. The drawn latch and bias pass their own
configurations, but with their extractions in the whole circuit the latch
resolved too late at ss for its valid flag. With the drawn bias the collapse
row fails at ss, -40 C and code 0, because ready falls below the rail at which
the input pair stops deciding, and one plate edge came through before ready at
ss. Their schematics stand in there until both are redrawn (the design notes,
Drawn latch and bias in the whole circuit).

Core
----

``kazmon_core`` holds the two floating gates with their 394 cap_mim_m3_1 units
and the PMOS input pair. ``make layout`` prints the centroid offset of every
group.

.. image:: kazmon_core_layout.png
   :alt: kazmon_core layout

Array
~~~~~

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
~~~~~~~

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
under a gate's met4 outside the plates' own shadow.

The two gates' buses run to the right to the input pair, and to the left out of
the array to the gate terminals at x = -15 um, 0.9 um above and below the axis,
where the switch block abuts so that its reset switches meet the gates with no
route between the blocks. On the way out each gate bus crosses the nine met2
plate buses, which run over both blocks for that reason, so fgr and fgf cross
every bus alike (about 0.037 fF a crossing in the extraction of the sign-off
run on 861696a). The dummy frame
is split at the axis where the buses pass, and each half is tied to the vss bus
beyond its end of the ring.

Input pair
~~~~~~~~~~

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
~~~~~

===========  =====  ==================================================
Port         Layer  Where
===========  =====  ==================================================
vdd          met1   Stub below the pair (no device of the core uses it)
vss          met2   Left bus, and met1 on the substrate tap
fgr, fgf     met4   Gate buses between the two blocks, ending at x = -15 um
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
~~~~~~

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
signoff/kazmon_core.toml`` in the ``.ci/run`` on 861696a, and on the schematic
from ``signoff sim signoff/kazmon_core.toml core --schematic``, run before the
bias plates' pull-down resistor was shortened.

===============  ====  ===================  ===================
Corner           Code  Schematic (mV)       Extracted (mV)
===============  ====  ===================  ===================
tt, 27 C, 1.80   0     0.18                 0.68
tt, 27 C, 1.80   8     0.14                 0.93
tt, 27 C, 1.80   15    0.12                 1.31
ss, -40 C, 1.45  0     0.02                 0.45
ss, -40 C, 1.45  8     -0.03                0.64
ss, -40 C, 1.45  15    -0.05                0.96
ff, 125 C, 1.98  0     0.35                 0.97
ff, 125 C, 1.98  8     0.39                 1.35
ff, 125 C, 1.98  15    0.43                 1.90
===============  ====  ===================  ===================

The limit is 20 mV either way at every corner. Outside CI, the same bench on the
extracted core at the crossings ss, -40 C, 1.98 V with res and cap low, ff, 125 C,
1.45 V with res and cap high, and ss, 125 C, 1.45 V gave 0.43 to 1.69 mV over
codes 0, 8 and 15 (``signoff sim`` on a configuration with those three corners).
Moving the rail levels to 5 mV
either side of the threshold, or reading the gates at 75 ns, changed the figure
at ff, 125 C, code 15 by less than 0.01 mV.

Gate couplings
~~~~~~~~~~~~~~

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
fgr   prail  33.336         -114.79             -123.98             -132.01
fgr   pbp    33.831         +116.50             +125.82             +133.97
fgr   pref   0.193          -0.53               -0.53               -0.53
fgr   pc0    0.037          +0.00               +0.00               -0.10
fgr   pc1    0.037          +0.00               +0.00               -0.10
fgr   pc2    0.037          +0.00               +0.00               -0.10
fgr   pc3    0.037          +0.00               -0.10               -0.10
fgr   phys   0.038          +0.00               +0.00               +0.00
fgf   prail  0.092          +0.32               +0.34               +0.36
fgf   pbp    33.686         -116.00             -125.28             -133.40
fgf   pref   41.755         +115.03             +115.03             +115.03
fgf   pc0    0.499          +0.00               +0.00               +1.38
fgf   pc1    0.904          +0.00               +0.00               +2.49
fgf   pc2    1.766          +0.00               +0.00               +4.87
fgf   pc3    3.459          +0.00               +9.53               +9.53
fgf   phys   0.951          +0.00               +0.00               +0.00
both  sum                   +0.52               +0.83               +1.27
====  =====  =============  ==================  ==================  ===================

The predicted sums agree with the difference between the extracted and the
schematic figures at tt (0.50, 0.79 and 1.19 mV at codes 0, 8 and 15). The largest
remaining term is the 0.50 fF by which fgr couples more to pbp than to prail.

Switch block
------------

.. image:: kazmon_switches_layout.png
   :alt: kazmon_switches layout

``layout/kazmon_switches.py`` draws the fgr half above the block's axis and the
fgf half as its mirror image below it, with the substrate tap along the axis.
The gate reset switches (Xreset_r to vaz and Xreset_f to out) are identical
mirrored devices at the right end, and each drain rises to a met4 stub 0.8 um
wide, 0.9 um above or below the axis, at the block's right edge. The stubs meet
the core's gate buses end to end, so the reset switches abut the gate terminals
and fgr and fgf have no route between the blocks. phi_r crosses the axis once on
met2 between the two reset gates, so it couples to both gates alike. The sample
switches, their phase inverters and the 8.5 um hold MIMs of A and B sit at the
same places in the two halves, and the lift dummy Xlift_b sits on B with an empty
place of the same size on A. Each plate driver's output rises straight to its
plate net's met2 track, where the port is labelled. Xref_p and the code and
hysteresis pull-ups sit in n-wells on vref, joined on met2, and the other pfets
in n-wells on vdd. The block is 80.6 um x 62.8 um.

The switch block's configuration runs the bench ``switches``: the core bench's
balance point (the deck body benches/balance.spice, shared with benches/core.sp)
with the drawn switch block and the core,
preamplifier and bias as schematics, at codes 0, 8 and 15.

Preamplifier
------------

.. image:: kazmon_ota_layout.png
   :alt: kazmon_ota layout

The mirror load is one row of A A B B B B A A between end dummies on vss, so
the two halves share one centroid. The 28 pbias units (five for the tail, 22 for
the second stage and one for the clamps' rest level) are one row of pfets in one
n-well. The hold clamps and restore switches of d1 and d2 run C1 R1 R2 C2,
mirrored about the load's centre strip, in a p-well isolated on rest, and the
pass switch and its dummy sit in a second isolated p-well tapped to the gate
node, each inside a deep n-well with its n-well ring on vdd. The four Miller
MIMs and the nulling resistor sit beside the second stage. Every net climbs to
its own met3 trunk at the left of the devices. The block is 51.1 um x 57.6 um.
Its configuration runs ota_loop (``benches/ota_loop_drawn.sp``, which takes the
other blocks from their schematics and shares its body with the whole-circuit
deck, ``benches/ota_loop.spice``).

Latch
-----

.. image:: kazmon_latch_layout.png
   :alt: kazmon_latch layout

Each device is one strip of diffusion with a contacted gate for every finger.
The B side is the mirror image of the A side with the A and B nets exchanged,
and routing runs on horizontal met1 tracks between the rows, ordered within each
group so that it reads the same from either end once A and B are exchanged. The
input pair is four finger pairs of 5.5 um at l = 0.18 um in ABAB order with end
dummies on tail. a and b come in on full-width mirrored tracks. The valid, dec
and resolved logic is not mirrored and sits beside one side, which leaves outa,
seta_n and pa loaded differently from their partners (Couplings). The block is
40.8 um x 87.4 um.

The latch's configuration runs the bench ``latch``. Its front end (bias, core,
preamplifier and switches as schematics) makes two compares 15 mV above and
below the code-8 threshold and reads the gain from the rail to B - A as phi_b
falls. A second switch block, with its gate reset switches held open, drives the
drawn latch through its transmission gates and hold MIMs, with A on vaz and B
0.7 mV higher each 100 ns cycle over 27 cycles, so the kickback acts on the
sample capacitors as in the circuit. The offset is the middle of the span over
which the decision changes, and the figure is the offset over the gain.

Bias
----

.. image:: kazmon_bias_layout.png
   :alt: kazmon_bias layout

xm3 and xm4 are interleaved fingers of one row, xm1 and xm2a to xm2d sit in
common centroid along one axis, and each res_high_po (xrc, xrb, xrm and xrr) is
a row of equal segments of about 20 um joined in series, with a dummy segment
at each end. The vaz replica sits beside the pair-density device that it copies
and the ready replica beside the tail unit. xch1 and xch2 are pfets in an
n-well on vss. Every net has its own met3 trunk at the left. The block is
183.4 um x 137.5 um, larger than it needs to be because the l = 20 um start-up
stack is one row 81 um long.

The kit's model adds about 590 Ohm of contact resistance to every segment, so
the drawn reference current is a few percent below the schematic's (Checks of
the drawn blocks).

Checks of the drawn blocks
--------------------------

Each configuration ended in ``SIGNOFF PASS`` in the ``.ci/run`` on 861696a, with
zero DRC errors in KLayout and Magic, an LVS match and its row on the
extracted block:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
     - tt, 27 C, 1.80 V
     - ss, -40 C, 1.45 V
     - ff, 125 C, 1.98 V
     - Area (um2)
   * - kazmon_core
     - trip error (mV)
     - 0.68 to 1.31
     - 0.45 to 0.96
     - 0.97 to 1.90
     - 11,097
   * - kazmon_switches
     - trip error, codes 0, 8 and 15 (mV)
     - -0.12 to +0.00
     - -0.26 to -0.08
     - 0.22 to 0.23
     - 5,060
   * - kazmon_ota
     - phase margin (deg)
     - 75.3
     - 71.9
     - 71.4
     - 2,942
   * - kazmon_latch
     - trip error, code 8 (mV)
     - 1.56
     - 1.89
     - 0.84
     - 3,469
   * - kazmon_bias
     - reference current, 1 us and 100 us ramps (uA)
     - 0.995
     - 0.713 to 0.724
     - 1.344
     - 25,215

