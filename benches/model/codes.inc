* trim codes zpu_code and zpd_code on the code pins
vzpu0 zpu0 0 {vdd*(floor(zpu_code/1) - 2*floor(zpu_code/2))}
vzpu1 zpu1 0 {vdd*(floor(zpu_code/2) - 2*floor(zpu_code/4))}
vzpu2 zpu2 0 {vdd*(floor(zpu_code/4) - 2*floor(zpu_code/8))}
vzpu3 zpu3 0 {vdd*(floor(zpu_code/8) - 2*floor(zpu_code/16))}
vzpu4 zpu4 0 {vdd*(floor(zpu_code/16) - 2*floor(zpu_code/32))}
vzpu5 zpu5 0 {vdd*(floor(zpu_code/32) - 2*floor(zpu_code/64))}
vzpu6 zpu6 0 {vdd*(floor(zpu_code/64) - 2*floor(zpu_code/128))}
vzpd0 zpd0 0 {vdd*(floor(zpd_code/1) - 2*floor(zpd_code/2))}
vzpd1 zpd1 0 {vdd*(floor(zpd_code/2) - 2*floor(zpd_code/4))}
vzpd2 zpd2 0 {vdd*(floor(zpd_code/4) - 2*floor(zpd_code/8))}
vzpd3 zpd3 0 {vdd*(floor(zpd_code/8) - 2*floor(zpd_code/16))}
vzpd4 zpd4 0 {vdd*(floor(zpd_code/16) - 2*floor(zpd_code/32))}
vzpd5 zpd5 0 {vdd*(floor(zpd_code/32) - 2*floor(zpd_code/64))}
vzpd6 zpd6 0 {vdd*(floor(zpd_code/64) - 2*floor(zpd_code/128))}
