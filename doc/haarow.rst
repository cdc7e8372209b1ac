haarow: the package
===================

``haarow`` draws the matched devices of a current-cell array on sky130A with
Magic's paint commands. It is loaded in ``magic -dnull -noconsole`` started
with the kit's magicrc, from any folder, after ``lappend auto_path`` with the
absolute path of the project's tcl/ folder or with that path in
``TCLLIBPATH``::

    lappend auto_path /path/to/haarow/tcl
    package require haarow
    haa::outdir /path/to/cells

Each primitive draws one cell, saves it and writes its netlist from its own
parameters, so that LVS compares two views made apart. Both go to the folder
that ``haa::outdir`` names. Until it is called they go to a folder of the
process under the system's temporary folder, which ``haa::outdir`` with no
argument returns, so loading the package and drawing write nothing into the
current folder or the project. The committed views under cells/ and lef/ are
written only by ``make``.

Loading the package sets Magic's units to microns. Every length that a
primitive takes is in um, and so is a box that ``box values`` returns.
``haa::ring -around`` reads a box as Magic's ``box`` command does, in
Magic's current units, where each number may carry Magic's own suffix
(``um``, ``i`` for the 5 nm internal unit, ``l`` for lambda). Capacitance and
resistance take a SPICE suffix (``1p``, ``6.25k``); a plain number is in
farads or ohms, so ``-c 1`` is one farad and is refused.

A primitive either draws a cell that passes the kit's DRC and matches its
netlist, or stops before drawing with an error that names the option, its
value and the accepted range. An unknown option and an option without its
value are refused the same way; a value that is itself one of the command's
options counts as missing, so ``haa::unit pfet_01v8 -w -l 1`` names ``-w``.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Draws
   * - ``haa::unit DEVICE -w -l -nf -dummy -name``
     - one pfet_01v8 or nfet_01v8 as a row of fingers with dummy fingers at
       each end and its body tap, or one pnp_05v5 in its base and collector
       rings
   * - ``haa::mim -c -type -name``
     - a cap_mim_m3_1 capacitor as a column of equal square units on one
       bottom plate
   * - ``haa::res -r -w -type -name``
     - a straight res_xhigh_po resistor of one of the kit's widths in a ptap
       guard ring
   * - ``haa::pair DEVICE -w -l -nf -dummy -place -name``
     - an nfet_01v8 differential pair as four quarters in a common centroid
       of two rows, with its drain, gate, source and body wiring
   * - ``haa::cell -src -casc -sw -name``
     - the unit cell: four source quarters, and a head of cascode and
       switch pair
   * - ``haa::bias -casc -weak -copy -mirror -fingers -name``
     - the bias of an array without its replica quarters
   * - ``haa::array -cell -n -place -dummies -name``
     - the quarter grid of the cells of ``haa::cell`` with a dummy ring and
       replica sites, the row of heads, the placement table and the netlist
   * - ``haa::ring -type -around -space -width -label -name``
     - a closed ntap or ptap ring outside a box
   * - ``haa::route -bus -shield -from -length -dir -layer -width -space -name``
     - a bus of parallel tracks between two shield tracks
   * - ``haa::outdir ?FOLDER?``
     - sets the folder for cells and netlists, or returns it
   * - ``haa::savepins CELL``
     - writes CELL.pins beside CELL.mag: the boxes that the primitives keep
       for CELL and its parts, and the sizes that ``haa::cell`` drew it with
   * - ``haa::usecell CELL``
     - loads a CELL that another Magic run saved, with its pins, so that a
       larger cell places it without drawing it again

``haa::ring`` and ``haa::route`` without ``-name`` paint into the edit cell.
To draw them apart from the last primitive's cell, load a new cell first
(``load example``).

A cell that a larger cell places is drawn once, by its own script. The build
saves every cell's pins with ``haa::savepins``, and the script of the larger
cell loads it with ``haa::usecell``, so that no two Magic runs of a parallel
build write the same file. ``haa::usecell`` stops when the cell is in memory
already, or when its pins file, its .mag or the .mag of one of its parts is
missing or its pins file cannot be read.

``haa::pair`` places its quarters by ``-place``, a table of the sides n and
p with the top row first. The rows face each other with their sources and
the columns with their gates, so that every quarter is wired as the mirror
image of its neighbours and each side has one drain track nearer its
quarters and one farther away. Its ports are on the edges of the cell:

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Drawn as
   * - dn, dp
     - m2
     - drain lines either side of the centre, ending at the top edge
   * - gn, gp
     - m2
     - gate lines outside the left (gn) and right (gp) quarters
   * - s
     - m2
     - source plate of the right column, joined to the left one on m3
   * - b
     - m1
     - body bars of the left column, joined to the right ones by a strip
       between the rows

Accepted ranges
---------------

Every value in this table is refused just past its bound by a test in
tests/, and the sizes at the bounds are drawn by layout/sizes.list and
signed off by signoff/sizes.toml.

.. list-table::
   :header-rows: 1

   * - Command
     - Option
     - Accepted
   * - every primitive
     - ``-name``
     - letters, digits, ``_`` and ``-``, starting with a letter or ``_``
       (Magic hands a name with a dot to Tcl's own ``load``)
   * - ``haa::unit`` (pfet_01v8, nfet_01v8)
     - ``-w``, ``-l``
     - the kit's minimum (0.42, 0.15 um) to 10 um, on the 5 nm grid
   * -
     - ``-nf``, ``-dummy``
     - 1 to 8 fingers, 0 to 2 dummies at each end
   * -
     - row
     - the row of fingers at most 28.79 um long, (nf + 2 dummy) l + 0.33
       (nf + 2 dummy - 1) + 0.62 um, so that its middle lies within the
       14.915 um that Magic's LU.2 and LU.3 reach out of the tap at each end
   * - ``haa::unit`` (pnp_05v5)
     - ``-w``, ``-l``
     - one of the kit's emitters, 0.68 or 3.4 um square
   * - ``haa::mim``
     - ``-c``
     - one unit of the kit's least side (2 um, 9.517 fF) to eight units of
       its largest side (30 um, 14.59 pF)
   * - ``haa::res``
     - ``-w``
     - one of the kit's widths: 0.35, 0.69, 1.41, 2.85 or 5.73 um
   * -
     - ``-r``
     - a body of 0.51 um to 200 um; at 1.41 um, 802.1 ohm to 295.5 kohm
   * - ``haa::pair`` (nfet_01v8)
     - ``-w``, ``-l``, ``-dummy``, row
     - as ``haa::unit``
   * -
     - ``-nf``
     - 2, 4, 6 or 8 fingers in each quarter, so that a quarter ends in a
       source at both sides, where its dummies are tied
   * -
     - ``-place``
     - ``{{n p} {p n}}`` (the default) or ``{{p n} {n p}}``
   * - ``haa::cell``, ``haa::bias``
     - each device's ``w``, ``l``, ``nf``, ``dummy``
     - as ``haa::unit``
   * - ``haa::bias``
     - ``-fingers``
     - 1 to 8 for each of ref and vcasc
   * - ``haa::array``
     - ``-n``
     - a square number of cells from 4 to 64
   * -
     - ``-dummies``
     - 1 to 3 rings
   * -
     - head row
     - at most 1000 um long: n (head width + 1.3 um) - 1.3 um
   * - ``haa::ring``
     - ``-width``
     - 0.41 um (licon.7) to 5 um, on the 5 nm grid
   * -
     - ``-space``
     - 0 to 50 um; by default 1.27 um for ntap (nwell.2a, to a well that may
       be on another net) and 0.145 um for ptap (diff/tap.3, to a body tap
       on the box's edge), which keep the ring clean around every cell that
       the package draws
   * -
     - ``-around``
     - a box in Magic's current units with sides of at most 2000 um, or the
       name of a cell in memory, whose bounding box is taken
   * - ``haa::route``
     - ``-bus``
     - 1 to 16 nets
   * -
     - ``-length``
     - the least that holds the shield via and meets the area rule (0.8 um
       on m3 and m4) to 2000 um, default 20 um
   * -
     - ``-width``, ``-space``
     - the metal's minimum (m2 0.14 um, m3 and m4 0.3 um) to 5 um, default
       0.3 um

The resistor body is drawn 0.16 um shorter than its l, which Magic adds
back when it extracts, and Magic's P+poly.1a rule holds the drawn body to
0.35 um in length as well as in width, so the least l is 0.51 um rather than
the kit's 0.5 um.

Size list
---------

layout/sizes.list holds one entry for each signed-off size, ``size NAME
BODY``, where BODY draws cell NAME. ``make sizes`` draws them all into
build/sizes (layout/sizelist.tcl), and ``make test`` runs ``signoff run
signoff/sizes.toml``, which judges drc, lvs, pex and LEF of every listed
cell and holds each passive of the list within 2 % of its drawn value at tt
(benches/sizes.sp). The list is read in a safe interpreter that knows only
``size``, so a stray word, an unbalanced brace, a name given twice or a name
that differs from the cells of signoff/sizes.toml stops the build, as does an
entry whose body fails, calls a command that does not exist or draws no
cell.
