.subckt dac top cm7 cm6 cm5 cm4 cm3 cm2 cm1 cm0 cml up7 up6 up5 up4 up3 up2 up1 up0 upl vref vcm c3source refgnd vdd vss
xarray top c7 c6 c5 c4 c3 c2 c1 c0 cl vss dac_unit_array

xdrv7 c7 cm7 up7 vref vcm refgnd vdd vss dac_driver units=128
xdrv6 c6 cm6 up6 vref vcm refgnd vdd vss dac_driver units=64
xdrv5 c5 cm5 up5 vref vcm refgnd vdd vss dac_driver units=32
xdrv4 c4 cm4 up4 vref vcm refgnd vdd vss dac_driver units=16
* C3's vcm gate takes its level from track_select: the input in track, vcm in conversion
xdrv3 c3 cm3 up3 vref c3source refgnd vdd vss dac_driver units=8
xdrv2 c2 cm2 up2 vref vcm refgnd vdd vss dac_driver units=4
xdrv1 c1 cm1 up1 vref vcm refgnd vdd vss dac_driver units=2
xdrv0 c0 cm0 up0 vref vcm refgnd vdd vss dac_driver units=1
xdrvl cl cml upl vref vcm refgnd vdd vss dac_driver units=1
.ends dac
