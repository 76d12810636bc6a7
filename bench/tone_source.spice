* Differential tone of 0.4 V peak on 0.5 V through 500 ohm a side, at phase theta on the first I sampling edge
Vtonep tonep 0 sin(0.5 0.2 {ftone} 0 0 {theta - 360*ftone*tsample})
Vtonen tonen 0 sin(0.5 -0.2 {ftone} 0 0 {theta - 360*ftone*tsample})
Rsourcep tonep inp 500
Rsourcen tonen inn 500
