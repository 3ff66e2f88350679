* driver_array: the 16 SST unit cells on one pad pair
.subckt driver_array pre preb main mainb post postb mode0 mode1 mode2 mode3 mode4 mode5 mode6 mode7 mode8 mode9 mode10 mode11 mode12 mode13 mode14 mode15 mode16 mode17 mode18 mode19 mode20 mode21 mode22 mode23 mode24 mode25 mode26 mode27 mode28 mode29 mode30 mode31 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss
xcell0 pre preb main mainb post postb mode0 mode1 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
xcell1 pre preb main mainb post postb mode2 mode3 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
xcell2 pre preb main mainb post postb mode4 mode5 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
xcell3 pre preb main mainb post postb mode6 mode7 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
xcell4 pre preb main mainb post postb mode8 mode9 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
xcell5 pre preb main mainb post postb mode10 mode11 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
xcell6 pre preb main mainb post postb mode12 mode13 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
xcell7 pre preb main mainb post postb mode14 mode15 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
xcell8 pre preb main mainb post postb mode16 mode17 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
xcell9 pre preb main mainb post postb mode18 mode19 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
xcell10 pre preb main mainb post postb mode20 mode21 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
xcell11 pre preb main mainb post postb mode22 mode23 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
xcell12 pre preb main mainb post postb mode24 mode25 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
xcell13 pre preb main mainb post postb mode26 mode27 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
xcell14 pre preb main mainb post postb mode28 mode29 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
xcell15 pre preb main mainb post postb mode30 mode31 zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpu6 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 zpd6 padp padn vdd vss driver_cell
.ends driver_array
