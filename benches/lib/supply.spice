vavdd avdd 0 dc {vdd} ac 0
