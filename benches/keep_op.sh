#!/bin/sh
# ------------------------------------------------------------------
# keep_op.sh   deck again, with its operating point as nodesets
# ------------------------------------------------------------------
#
# Run by a deck in its signoff run folder, after its first op (in the
# startup bench, after its supply ramp) and wrnodev keep_op.ic. Newton's
# method fails on the chain from a cold start, so that op is the start-up
# transient, and from every node of it Newton's method converges in a few
# iterations. The deck that signoff wrote (run.sp) is copied without its
# control section, hints and end card, with the nodesets added. The seed and
# the cards are unchanged, so the mismatch draw is the same.
#
# The banks' switched plates and switch gates move with the mode pin, so they
# get no nodeset. With them, Newton's method failed in the wide mode at
# slow_cold. The copy has no transient fallback, so an operating point that
# Newton's method cannot find stops the run. Where Newton's method had failed
# first, ngspice's fallback found the right node voltages but left ac with a
# wrong linearization (the stage loops of the stability bench without a unity
# crossing).
set -e

sed -n 's/^[.]ic /.nodeset /p' keep_op.ic \
    | grep -v -E '[.](inner|switch_gate)[)]' > keep_op.nodeset
test -s keep_op.nodeset

sed -e '/^[.]control/,/^[.]endc/d' -e '/^[.]nodeset/d' -e '/^[.]end *$/d' run.sp > keep_op.cir
cat >> keep_op.cir <<END
.include keep_op.nodeset
.control
optran 1 0 0 0 100u 10u
.endc
END
