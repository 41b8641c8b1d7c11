# Extraction that follows the tree's path

The sign-off figures of one commit came out slightly different in the project's work tree and in a clean clone in another folder: THD at tt -69.243 against -69.251 dBc, model_thd 2.674 against 2.682 dB, and every other row within its last printed digit or two. The layout script writes the same geometry in both, and `make extract` run twice in one tree gives the same netlist byte for byte. Between the two trees the extracted netlists differ in the fourth digit of a few coupling capacitances (GN to VBP 1.17446 fF in the clone against 1.17435 fF in the work tree), and the merged netlist carries that into every bench.

Cause: not traced further. The extraction is repeatable within one tree, and the two trees differ in their path only, so the coupling capacitances depend on where the tree lies at the 1e-4 level, and the figures follow.

Fix: none is needed for the design, because the spread is far below every margin. The README and the datasheet quote the clean clone's run, as CI makes it, and a figure from the work tree is named as such.
