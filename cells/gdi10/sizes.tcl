# gdi10 -- size groups of the 10-transistor hybrid GDI full adder.
#
# A size vector is a list of widths in um, one per group, in this order.
# Each group name appears in gdi10.sch as the device parameter W={name};
# the sizing step substitutes the numbers. L is fixed at 0.13 um.
#
#   wn   NMOS of the two XOR/XNOR stages (MN1..MN4)
#   wp   PMOS of the two XOR/XNOR stages (MP1..MP4)
#   wnc  NMOS of the carry multiplexer (MN5)
#   wpc  PMOS of the carry multiplexer (MP5)
set groups  {wn   wp   wnc  wpc}
set default {0.42 0.84 0.42 0.84}
