ngspice raw-file reader
=======================

1. Reader
---------

The bench posts read ngspice raw files with the parser in measure.readers,
which reads binary and ASCII plots, real and complex. A file is refused
unless every plot starts with its Title line, holds exactly the variables
and points that its header counts and contains only finite values, and
unless nothing but white space follows the last plot. The parser stays in
use because spicelib, the maintained package tried in its place, hangs on
some ngspice 45 files and reads several broken files without an error.

2. Evaluation of spicelib
-------------------------

spicelib 1.6.4, the newest release when it was tried, was installed with
pip into Python 3.11. Its RawRead class was run on files written by
ngspice 45 with the ngspice dialect given, because RawRead detects ngspice
only from the Command line of the header, which the raw files written by
the measure tests lack. The good files were the four raw-file cases of the
measure tests and the output of a small RC and diode deck run with
``ngspice -b -r``, which holds an AC, a DC, an operating-point and a
transient plot in one file. Every vector was compared with the one read by
measure.readers.

The results on the good files are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - File
     - RawRead result
   * - Transient and AC cases, binary and ASCII
     - Every value equal
   * - Batch output of four plots, binary
     - Every value equal
   * - Batch output of four plots, ASCII (SPICE_ASCIIRAWFILE=1)
     - Did not return within 12 minutes

The batch ASCII file has no blank line between the last value of a plot
and the Title line of the next. After the values of a plot, RawRead skips
blank lines in a loop that ends only on a blank line or at the end of the
file. On any other line it steps back and reads the same line again, so it
never returns. measure.readers reads the same file in 0.04 s.

The bad files were made from the test cases and read with RawRead alone.
The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Bad file
     - RawRead result
   * - Binary case cut by 1, 8 or 100 bytes
     - Refused, not enough data in the binary section
   * - Binary case cut to its first 120 bytes, inside the header
     - Accepted with no plot
   * - ASCII case cut at two thirds of its length
     - Refused, end of file encountered too early
   * - ASCII case with the last four characters of its last value cut off
     - Accepted, the last value of v(b) read as 7.675 in place of 0.7675
   * - Point count "many"
     - Refused, ValueError from int()
   * - Binary case declaring 32 points, with 33 written
     - Accepted with 32 points, the last point ignored
   * - Binary case with one variable line removed
     - Accepted with misaligned vectors (time reads 0, 0, 2e-4)
   * - Value "2.0000x0000000000e-04"
     - Refused, ValueError from float()
   * - Netlist of 22 bytes
     - Refused, unrecognized encoding
   * - Netlist line of 10 bytes
     - Accepted with no plot
   * - Binary case followed by 6 or 30 bytes of garbage
     - Accepted, garbage ignored
   * - Binary case followed by half a plot header
     - Accepted, the half plot dropped
   * - ASCII case followed by a line "junk"
     - Accepted, the line ignored
   * - NaN in a binary case and in an ASCII case
     - Accepted
   * - Empty file
     - Accepted with no plot
   * - ASCII case without blank lines, declaring 32 points with 33 written,
       or followed by a line "junk"
     - Did not return within 10 s, in the loop described above

measure.readers refuses every bad file in this table with a MeasureError.

3. Decision
-----------

A wrapper over RawRead could refuse most of the accepted files by checking
the number of plots, the variable and point counts, the values and the
bytes after the last plot. It cannot keep RawRead out of the loop above
without a time limit on the read or without finding the end of each ASCII
plot itself, which is the work of the parser it was meant to replace.
spicelib is therefore not used, and measure.readers keeps its own parser.

4. Last value cut inside its line
---------------------------------

Failure
    The test of a truncated ASCII file passed only because its temporary
    folder name held the word the test looked for. The reader did refuse
    the file, but with "header ends early", a message about the wrong part
    of the file.

Cause
    A values line with bytes left but no newline after them went to the
    header-line reader, whose error names the header.

Fix
    A values line with no newline after it now raises "truncated at point
    P, variable V". The test of a file cut inside its last line, in a
    folder whose name holds no such word, covers it.
