# Guard rings for the kit's DRC decks, each top cell built from the grids alone.
# The rings are 660 nm (ptap) and 780 nm (ntap) wide; placement_basic steps 510 x 900 nm.

# each ring alone, around the least legal boxes and around 30 x 20 um
alone_ptap_ring_w500_h500:
  instances: [{template: ptap_ring, params: {width: 500, height: 500}, mn: [0, 0]}]
alone_ptap_ring_w310_h810:
  instances: [{template: ptap_ring, params: {width: 310, height: 810}, mn: [0, 0]}]
alone_ptap_ring_w30000_h20000:
  instances: [{template: ptap_ring, params: {width: 30000, height: 20000}, mn: [0, 0]}]
alone_ntap_ring_w620_h620:
  instances: [{template: ntap_ring, params: {width: 620, height: 620}, mn: [0, 0]}]
alone_ntap_ring_w30000_h20000:
  instances: [{template: ntap_ring, params: {width: 30000, height: 20000}, mn: [0, 0]}]

# an ntap ring around a ptap ring, from ntap_around with a margin of (240, 120) nm,
# which puts the ptap ring on mn [2, 1]
double_ring_w500_h500:
  instances:
    - {template: ntap_ring, params: {width: 2300, height: 2060}, mn: [0, 0]}
    - {template: ptap_ring, params: {width: 500, height: 500}, mn: [2, 1]}
double_ring_w30000_h20000:
  instances:
    - {template: ntap_ring, params: {width: 31800, height: 21560}, mn: [0, 0]}
    - {template: ptap_ring, params: {width: 30000, height: 20000}, mn: [2, 1]}
