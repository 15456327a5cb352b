# mirror28 -- size groups of the 28-transistor static mirror adder.
#
# A size vector is a list of widths in um, one per group, in this order.
# Each group name appears in mirror28.sch as the device parameter W={name};
# the sizing step substitutes the numbers. L is fixed at 0.13 um.
#
#   wn   NMOS of the carry and sum mirrors (MN1..MN12)
#   wp   PMOS of the carry and sum mirrors (MP1..MP12)
#   wno  NMOS of the two output inverters (MN13 COUT, MN14 SUM)
#   wpo  PMOS of the two output inverters (MP13 COUT, MP14 SUM)
set groups  {wn   wp   wno  wpo}
set default {0.42 0.84 0.42 0.84}
