#!/bin/sh
#------------------------------------------------------------------------------
# loop_point.sh  copy of the loop with the wake-up state as nodesets
#------------------------------------------------------------------------------
# Run by a deck's control section in its run folder, after wrnodev wrote
# wake_state.ic and listing wrote loop.cir. The arguments are the control files
# that check and measure the copy, in their order.
set -eu
[ $# -gt 0 ] && [ -s wake_state.ic ] && [ -s loop.cir ] || { echo "loop_point.sh: missing input" >&2; exit 1; }
for control in "$@"; do
    [ -s "$control" ] || { echo "loop_point.sh: no file $control" >&2; exit 1; }
done
sed -e 's/^\.ic /.nodeset /' wake_state.ic > wake_state.inc
sed -e '/^\.end$/d' loop.cir > loop_point.cir
cat wake_state.inc "$@" >> loop_point.cir
echo ".end" >> loop_point.cir
