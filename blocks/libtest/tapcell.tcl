# Our tap at both ends of every row and in a checkerboard 41 sites apart:
# each row holds one every 82 sites, so boothenc (79 sites) fits between two
# taps of its row, and the row that shares its NWell has a tap halfway.
tapcell -tapcell_master tap -endcap_master tap -distance 19.68
