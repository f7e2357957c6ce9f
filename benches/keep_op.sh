#!/bin/sh
# ------------------------------------------------------------------
# keep_op.sh   deck again, with its operating point as nodesets
# ------------------------------------------------------------------
#
# Run by a deck in its signoff run folder, after its first op and
# wrnodev keep_op.ic. Newton's method fails on the chain from a cold start,
# so that op is the start-up transient, and from every node of it Newton's
# method converges in a few iterations. The deck that signoff wrote (run.sp)
# is copied without its control section, hints and end card, with the
# nodesets added. The seed and the cards are unchanged, so the mismatch draw
# is the same. The copy tries Newton's method first and keeps the start-up
# transient of the configuration for where it fails.
set -e

sed -n 's/^[.]ic /.nodeset /p' keep_op.ic > keep_op.nodeset
test -s keep_op.nodeset

sed -e '/^[.]control/,/^[.]endc/d' -e '/^[.]nodeset/d' -e '/^[.]end *$/d' run.sp > keep_op.cir
cat >> keep_op.cir <<END
.include keep_op.nodeset
.control
optran 1 0 0 50n 100u 10u
.endc
END
