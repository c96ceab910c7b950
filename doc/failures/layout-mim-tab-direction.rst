MIM bottom tab drawn short on one side
======================================

Each CTLE capacitor takes its bottom plate out on a Metal5 tab to one side,
ending in a via pad. The tab's outer end was first written as the pad
centre less 0.3 um for both sides, so on the right-hand side the tab
stopped 0.1 um before its pad. DRC reported M5.b there, and LVS found those
bottom plates on nets of their own. Changing the sign the wrong way round
broke the left-hand tabs instead.

The outer end is now the pad centre plus 0.3 um times the side, which
reaches past the pad on either side.
