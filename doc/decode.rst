Decode of trimmed parts
=======================

Written by ``tools/decode/run.py`` (``make decode``) from ``signoff sim tools/decode/decode.toml decode`` on the circuits
of commit 9e65dea, 22558 s of CPU. Each of the trim bench's 10 mismatch
samples at tt_27C_1v20 is trimmed by the production procedure, converted at 0 to 16 cells at its code
(all weights 1, the lowest rows active) on transistors, and each COUNT is decoded as the datasheet's
Trim section states. COUNT(0) is the zero-cell count that the trim read at code 8, and the slope is
the one at the code chosen. It is not part of CI.

======  ====  ========  =====  ============  ===============================================  =============
Sample  Code  COUNT(0)  Slope  Gain error %  COUNT at 0 to 16 cells                           Wrong at
======  ====  ========  =====  ============  ===============================================  =============
1       5     0         64     0.00          0 4 8 12 16 21 25 29 33 37 40 45 49 53 57 60 64  no cell count
2       6     0         63     1.56          0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 63  no cell count
3       6     0         64     0.00          0 4 8 12 16 20 25 29 33 37 40 45 49 53 56 60 64  no cell count
4       6     1         63     1.56          1 5 9 13 17 21 25 29 33 37 41 45 49 53 57 61 64  no cell count
5       5     0         64     0.00          0 4 9 13 16 21 25 29 33 37 40 45 49 53 57 60 64  no cell count
6       6     0         64     0.00          0 4 8 12 16 20 25 29 33 37 40 45 49 53 56 60 64  no cell count
7       6     0         63     1.56          0 5 9 13 16 21 25 29 33 37 40 45 48 52 56 60 63  no cell count
8       8     0         64     0.00          0 5 9 13 17 21 25 29 33 37 41 45 49 53 57 61 64  no cell count
9       6     0         64     0.00          0 4 8 12 16 21 25 29 33 37 40 45 49 53 56 60 64  no cell count
10      4     0         64     0.00          0 4 8 12 16 21 25 29 33 37 40 45 49 53 56 60 64  no cell count
======  ====  ========  =====  ============  ===============================================  =============
