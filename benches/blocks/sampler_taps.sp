First-trial settling of VS on each tap in calibration
.option klu

vvdd vdd 0 {vdd}
vopen open 0 {0.98*vdd}
vreset reset 0 0.55
vin ain0 0 0.9
rin ain0 ain 100

* ladder taps through their Thevenin resistance, 1.2 kohm ladder
vt1 ideal1 0 0.3375
rt1 ideal1 t1 70
vt2 ideal2 0 0.3750
rt2 ideal2 t2 131
vt3 ideal3 0 0.4125
rt3 ideal3 t3 183
vt4 ideal4 0 0.4500
rt4 ideal4 t4 225
vt5 ideal5 0 0.4875
rt5 ideal5 t5 258
vt6 ideal6 0 0.5250
rt6 ideal6 t6 281
vt7 ideal7 0 0.5625
rt7 ideal7 t7 295
vt8 ideal8 0 0.6000
rt8 ideal8 t8 300
vt9 ideal9 0 0.6375
rt9 ideal9 t9 295
vt10 ideal10 0 0.6750
rt10 ideal10 t10 281
vt11 ideal11 0 0.7125
rt11 ideal11 t11 258
vt12 ideal12 0 0.7500
rt12 ideal12 t12 225
vt13 ideal13 0 0.7875
rt13 ideal13 t13 183
vt14 ideal14 0 0.8250
rt14 ideal14 t14 131
vt15 ideal15 0 0.8625
rt15 ideal15 t15 70

* phases through 20 ohm
vph1 ph10 0 pwl(0 0 0.230n 0 0.270n {vdd} 2.630n {vdd} 2.670n 0 4.230n 0 4.270n {vdd} 6.630n {vdd} 6.670n 0 8.230n 0 8.270n {vdd} 10.630n {vdd} 10.670n 0 12.230n 0 12.270n {vdd} 14.630n {vdd} 14.670n 0 16.230n 0 16.270n {vdd} 18.630n {vdd} 18.670n 0 20.230n 0 20.270n {vdd} 22.630n {vdd} 22.670n 0 24.230n 0 24.270n {vdd} 26.630n {vdd} 26.670n 0 28.230n 0 28.270n {vdd} 30.630n {vdd} 30.670n 0 32.230n 0 32.270n {vdd} 34.630n {vdd} 34.670n 0 36.230n 0 36.270n {vdd} 38.630n {vdd} 38.670n 0 40.230n 0 40.270n {vdd} 42.630n {vdd} 42.670n 0 44.230n 0 44.270n {vdd} 46.630n {vdd} 46.670n 0 48.230n 0 48.270n {vdd} 50.630n {vdd} 50.670n 0 52.230n 0 52.270n {vdd} 54.630n {vdd} 54.670n 0 56.230n 0 56.270n {vdd} 58.630n {vdd} 58.670n 0 60.230n 0 60.270n {vdd} 62.630n {vdd} 62.670n 0 64.230n 0 64.270n {vdd} 66.630n {vdd} 66.670n 0 68.230n 0 68.270n {vdd} 70.630n {vdd} 70.670n 0 72.230n 0 72.270n {vdd} 74.630n {vdd} 74.670n 0 76.230n 0 76.270n {vdd} 78.630n {vdd} 78.670n 0 80.230n 0 80.270n {vdd} 82.630n {vdd} 82.670n 0 84.230n 0 84.270n {vdd} 86.630n {vdd} 86.670n 0 88.230n 0 88.270n {vdd} 90.630n {vdd} 90.670n 0 92.230n 0 92.270n {vdd} 94.630n {vdd} 94.670n 0 96.230n 0 96.270n {vdd} 98.630n {vdd} 98.670n 0 100.230n 0 100.270n {vdd} 102.630n {vdd} 102.670n 0 104.230n 0 104.270n {vdd} 106.630n {vdd} 106.670n 0 108.230n 0 108.270n {vdd} 110.630n {vdd} 110.670n 0 112.230n 0 112.270n {vdd} 114.630n {vdd} 114.670n 0 116.230n 0 116.270n {vdd} 118.630n {vdd} 118.670n 0 120.230n 0 120.270n {vdd} 122.630n {vdd} 122.670n 0 124.230n 0 124.270n {vdd} 126.630n {vdd} 126.670n 0 128.230n 0 128.270n {vdd} 130.630n {vdd} 130.670n 0 132.230n 0 132.270n {vdd} 134.630n {vdd} 134.670n 0 136.230n 0 136.270n {vdd} 138.630n {vdd} 138.670n 0 140.230n 0 140.270n {vdd} 142.630n {vdd} 142.670n 0 144.230n 0 144.270n {vdd} 146.630n {vdd} 146.670n 0 148.230n 0 148.270n {vdd} 150.630n {vdd} 150.670n 0 152.230n 0 152.270n {vdd} 154.630n {vdd} 154.670n 0 156.230n 0 156.270n {vdd} 158.630n {vdd} 158.670n 0 160.230n 0 160.270n {vdd} 162.630n {vdd} 162.670n 0 164.230n 0 164.270n {vdd} 166.630n {vdd} 166.670n 0 168.230n 0 168.270n {vdd} 170.630n {vdd} 170.670n 0 172.230n 0 172.270n {vdd} 174.630n {vdd} 174.670n 0 176.230n 0 176.270n {vdd} 178.630n {vdd} 178.670n 0 180.230n 0 180.270n {vdd} 182.630n {vdd} 182.670n 0 184.230n 0 184.270n {vdd} 186.630n {vdd} 186.670n 0 188.230n 0 188.270n {vdd} 190.630n {vdd} 190.670n 0)
rph1 ph10 ph1 20
vph1b ph1b0 0 pwl(0 {vdd} 0.230n {vdd} 0.270n 0 2.630n 0 2.670n {vdd} 4.230n {vdd} 4.270n 0 6.630n 0 6.670n {vdd} 8.230n {vdd} 8.270n 0 10.630n 0 10.670n {vdd} 12.230n {vdd} 12.270n 0 14.630n 0 14.670n {vdd} 16.230n {vdd} 16.270n 0 18.630n 0 18.670n {vdd} 20.230n {vdd} 20.270n 0 22.630n 0 22.670n {vdd} 24.230n {vdd} 24.270n 0 26.630n 0 26.670n {vdd} 28.230n {vdd} 28.270n 0 30.630n 0 30.670n {vdd} 32.230n {vdd} 32.270n 0 34.630n 0 34.670n {vdd} 36.230n {vdd} 36.270n 0 38.630n 0 38.670n {vdd} 40.230n {vdd} 40.270n 0 42.630n 0 42.670n {vdd} 44.230n {vdd} 44.270n 0 46.630n 0 46.670n {vdd} 48.230n {vdd} 48.270n 0 50.630n 0 50.670n {vdd} 52.230n {vdd} 52.270n 0 54.630n 0 54.670n {vdd} 56.230n {vdd} 56.270n 0 58.630n 0 58.670n {vdd} 60.230n {vdd} 60.270n 0 62.630n 0 62.670n {vdd} 64.230n {vdd} 64.270n 0 66.630n 0 66.670n {vdd} 68.230n {vdd} 68.270n 0 70.630n 0 70.670n {vdd} 72.230n {vdd} 72.270n 0 74.630n 0 74.670n {vdd} 76.230n {vdd} 76.270n 0 78.630n 0 78.670n {vdd} 80.230n {vdd} 80.270n 0 82.630n 0 82.670n {vdd} 84.230n {vdd} 84.270n 0 86.630n 0 86.670n {vdd} 88.230n {vdd} 88.270n 0 90.630n 0 90.670n {vdd} 92.230n {vdd} 92.270n 0 94.630n 0 94.670n {vdd} 96.230n {vdd} 96.270n 0 98.630n 0 98.670n {vdd} 100.230n {vdd} 100.270n 0 102.630n 0 102.670n {vdd} 104.230n {vdd} 104.270n 0 106.630n 0 106.670n {vdd} 108.230n {vdd} 108.270n 0 110.630n 0 110.670n {vdd} 112.230n {vdd} 112.270n 0 114.630n 0 114.670n {vdd} 116.230n {vdd} 116.270n 0 118.630n 0 118.670n {vdd} 120.230n {vdd} 120.270n 0 122.630n 0 122.670n {vdd} 124.230n {vdd} 124.270n 0 126.630n 0 126.670n {vdd} 128.230n {vdd} 128.270n 0 130.630n 0 130.670n {vdd} 132.230n {vdd} 132.270n 0 134.630n 0 134.670n {vdd} 136.230n {vdd} 136.270n 0 138.630n 0 138.670n {vdd} 140.230n {vdd} 140.270n 0 142.630n 0 142.670n {vdd} 144.230n {vdd} 144.270n 0 146.630n 0 146.670n {vdd} 148.230n {vdd} 148.270n 0 150.630n 0 150.670n {vdd} 152.230n {vdd} 152.270n 0 154.630n 0 154.670n {vdd} 156.230n {vdd} 156.270n 0 158.630n 0 158.670n {vdd} 160.230n {vdd} 160.270n 0 162.630n 0 162.670n {vdd} 164.230n {vdd} 164.270n 0 166.630n 0 166.670n {vdd} 168.230n {vdd} 168.270n 0 170.630n 0 170.670n {vdd} 172.230n {vdd} 172.270n 0 174.630n 0 174.670n {vdd} 176.230n {vdd} 176.270n 0 178.630n 0 178.670n {vdd} 180.230n {vdd} 180.270n 0 182.630n 0 182.670n {vdd} 184.230n {vdd} 184.270n 0 186.630n 0 186.670n {vdd} 188.230n {vdd} 188.270n 0 190.630n 0 190.670n {vdd})
rph1b ph1b0 ph1b 20
vph1e ph1e0 0 pwl(0 0 0.230n 0 0.270n {vdd} 2.580n {vdd} 2.620n 0 4.230n 0 4.270n {vdd} 6.580n {vdd} 6.620n 0 8.230n 0 8.270n {vdd} 10.580n {vdd} 10.620n 0 12.230n 0 12.270n {vdd} 14.580n {vdd} 14.620n 0 16.230n 0 16.270n {vdd} 18.580n {vdd} 18.620n 0 20.230n 0 20.270n {vdd} 22.580n {vdd} 22.620n 0 24.230n 0 24.270n {vdd} 26.580n {vdd} 26.620n 0 28.230n 0 28.270n {vdd} 30.580n {vdd} 30.620n 0 32.230n 0 32.270n {vdd} 34.580n {vdd} 34.620n 0 36.230n 0 36.270n {vdd} 38.580n {vdd} 38.620n 0 40.230n 0 40.270n {vdd} 42.580n {vdd} 42.620n 0 44.230n 0 44.270n {vdd} 46.580n {vdd} 46.620n 0 48.230n 0 48.270n {vdd} 50.580n {vdd} 50.620n 0 52.230n 0 52.270n {vdd} 54.580n {vdd} 54.620n 0 56.230n 0 56.270n {vdd} 58.580n {vdd} 58.620n 0 60.230n 0 60.270n {vdd} 62.580n {vdd} 62.620n 0 64.230n 0 64.270n {vdd} 66.580n {vdd} 66.620n 0 68.230n 0 68.270n {vdd} 70.580n {vdd} 70.620n 0 72.230n 0 72.270n {vdd} 74.580n {vdd} 74.620n 0 76.230n 0 76.270n {vdd} 78.580n {vdd} 78.620n 0 80.230n 0 80.270n {vdd} 82.580n {vdd} 82.620n 0 84.230n 0 84.270n {vdd} 86.580n {vdd} 86.620n 0 88.230n 0 88.270n {vdd} 90.580n {vdd} 90.620n 0 92.230n 0 92.270n {vdd} 94.580n {vdd} 94.620n 0 96.230n 0 96.270n {vdd} 98.580n {vdd} 98.620n 0 100.230n 0 100.270n {vdd} 102.580n {vdd} 102.620n 0 104.230n 0 104.270n {vdd} 106.580n {vdd} 106.620n 0 108.230n 0 108.270n {vdd} 110.580n {vdd} 110.620n 0 112.230n 0 112.270n {vdd} 114.580n {vdd} 114.620n 0 116.230n 0 116.270n {vdd} 118.580n {vdd} 118.620n 0 120.230n 0 120.270n {vdd} 122.580n {vdd} 122.620n 0 124.230n 0 124.270n {vdd} 126.580n {vdd} 126.620n 0 128.230n 0 128.270n {vdd} 130.580n {vdd} 130.620n 0 132.230n 0 132.270n {vdd} 134.580n {vdd} 134.620n 0 136.230n 0 136.270n {vdd} 138.580n {vdd} 138.620n 0 140.230n 0 140.270n {vdd} 142.580n {vdd} 142.620n 0 144.230n 0 144.270n {vdd} 146.580n {vdd} 146.620n 0 148.230n 0 148.270n {vdd} 150.580n {vdd} 150.620n 0 152.230n 0 152.270n {vdd} 154.580n {vdd} 154.620n 0 156.230n 0 156.270n {vdd} 158.580n {vdd} 158.620n 0 160.230n 0 160.270n {vdd} 162.580n {vdd} 162.620n 0 164.230n 0 164.270n {vdd} 166.580n {vdd} 166.620n 0 168.230n 0 168.270n {vdd} 170.580n {vdd} 170.620n 0 172.230n 0 172.270n {vdd} 174.580n {vdd} 174.620n 0 176.230n 0 176.270n {vdd} 178.580n {vdd} 178.620n 0 180.230n 0 180.270n {vdd} 182.580n {vdd} 182.620n 0 184.230n 0 184.270n {vdd} 186.580n {vdd} 186.620n 0 188.230n 0 188.270n {vdd} 190.580n {vdd} 190.620n 0)
rph1e ph1e0 ph1e 20
vph1eb ph1eb0 0 pwl(0 {vdd} 0.230n {vdd} 0.270n 0 2.580n 0 2.620n {vdd} 4.230n {vdd} 4.270n 0 6.580n 0 6.620n {vdd} 8.230n {vdd} 8.270n 0 10.580n 0 10.620n {vdd} 12.230n {vdd} 12.270n 0 14.580n 0 14.620n {vdd} 16.230n {vdd} 16.270n 0 18.580n 0 18.620n {vdd} 20.230n {vdd} 20.270n 0 22.580n 0 22.620n {vdd} 24.230n {vdd} 24.270n 0 26.580n 0 26.620n {vdd} 28.230n {vdd} 28.270n 0 30.580n 0 30.620n {vdd} 32.230n {vdd} 32.270n 0 34.580n 0 34.620n {vdd} 36.230n {vdd} 36.270n 0 38.580n 0 38.620n {vdd} 40.230n {vdd} 40.270n 0 42.580n 0 42.620n {vdd} 44.230n {vdd} 44.270n 0 46.580n 0 46.620n {vdd} 48.230n {vdd} 48.270n 0 50.580n 0 50.620n {vdd} 52.230n {vdd} 52.270n 0 54.580n 0 54.620n {vdd} 56.230n {vdd} 56.270n 0 58.580n 0 58.620n {vdd} 60.230n {vdd} 60.270n 0 62.580n 0 62.620n {vdd} 64.230n {vdd} 64.270n 0 66.580n 0 66.620n {vdd} 68.230n {vdd} 68.270n 0 70.580n 0 70.620n {vdd} 72.230n {vdd} 72.270n 0 74.580n 0 74.620n {vdd} 76.230n {vdd} 76.270n 0 78.580n 0 78.620n {vdd} 80.230n {vdd} 80.270n 0 82.580n 0 82.620n {vdd} 84.230n {vdd} 84.270n 0 86.580n 0 86.620n {vdd} 88.230n {vdd} 88.270n 0 90.580n 0 90.620n {vdd} 92.230n {vdd} 92.270n 0 94.580n 0 94.620n {vdd} 96.230n {vdd} 96.270n 0 98.580n 0 98.620n {vdd} 100.230n {vdd} 100.270n 0 102.580n 0 102.620n {vdd} 104.230n {vdd} 104.270n 0 106.580n 0 106.620n {vdd} 108.230n {vdd} 108.270n 0 110.580n 0 110.620n {vdd} 112.230n {vdd} 112.270n 0 114.580n 0 114.620n {vdd} 116.230n {vdd} 116.270n 0 118.580n 0 118.620n {vdd} 120.230n {vdd} 120.270n 0 122.580n 0 122.620n {vdd} 124.230n {vdd} 124.270n 0 126.580n 0 126.620n {vdd} 128.230n {vdd} 128.270n 0 130.580n 0 130.620n {vdd} 132.230n {vdd} 132.270n 0 134.580n 0 134.620n {vdd} 136.230n {vdd} 136.270n 0 138.580n 0 138.620n {vdd} 140.230n {vdd} 140.270n 0 142.580n 0 142.620n {vdd} 144.230n {vdd} 144.270n 0 146.580n 0 146.620n {vdd} 148.230n {vdd} 148.270n 0 150.580n 0 150.620n {vdd} 152.230n {vdd} 152.270n 0 154.580n 0 154.620n {vdd} 156.230n {vdd} 156.270n 0 158.580n 0 158.620n {vdd} 160.230n {vdd} 160.270n 0 162.580n 0 162.620n {vdd} 164.230n {vdd} 164.270n 0 166.580n 0 166.620n {vdd} 168.230n {vdd} 168.270n 0 170.580n 0 170.620n {vdd} 172.230n {vdd} 172.270n 0 174.580n 0 174.620n {vdd} 176.230n {vdd} 176.270n 0 178.580n 0 178.620n {vdd} 180.230n {vdd} 180.270n 0 182.580n 0 182.620n {vdd} 184.230n {vdd} 184.270n 0 186.580n 0 186.620n {vdd} 188.230n {vdd} 188.270n 0 190.580n 0 190.620n {vdd})
rph1eb ph1eb0 ph1eb 20
vph2 ph20 0 pwl(0 {vdd} 0.100n {vdd} 0.140n 0 2.730n 0 2.770n {vdd} 4.100n {vdd} 4.140n 0 6.730n 0 6.770n {vdd} 8.100n {vdd} 8.140n 0 10.730n 0 10.770n {vdd} 12.100n {vdd} 12.140n 0 14.730n 0 14.770n {vdd} 16.100n {vdd} 16.140n 0 18.730n 0 18.770n {vdd} 20.100n {vdd} 20.140n 0 22.730n 0 22.770n {vdd} 24.100n {vdd} 24.140n 0 26.730n 0 26.770n {vdd} 28.100n {vdd} 28.140n 0 30.730n 0 30.770n {vdd} 32.100n {vdd} 32.140n 0 34.730n 0 34.770n {vdd} 36.100n {vdd} 36.140n 0 38.730n 0 38.770n {vdd} 40.100n {vdd} 40.140n 0 42.730n 0 42.770n {vdd} 44.100n {vdd} 44.140n 0 46.730n 0 46.770n {vdd} 48.100n {vdd} 48.140n 0 50.730n 0 50.770n {vdd} 52.100n {vdd} 52.140n 0 54.730n 0 54.770n {vdd} 56.100n {vdd} 56.140n 0 58.730n 0 58.770n {vdd} 60.100n {vdd} 60.140n 0 62.730n 0 62.770n {vdd} 64.100n {vdd} 64.140n 0 66.730n 0 66.770n {vdd} 68.100n {vdd} 68.140n 0 70.730n 0 70.770n {vdd} 72.100n {vdd} 72.140n 0 74.730n 0 74.770n {vdd} 76.100n {vdd} 76.140n 0 78.730n 0 78.770n {vdd} 80.100n {vdd} 80.140n 0 82.730n 0 82.770n {vdd} 84.100n {vdd} 84.140n 0 86.730n 0 86.770n {vdd} 88.100n {vdd} 88.140n 0 90.730n 0 90.770n {vdd} 92.100n {vdd} 92.140n 0 94.730n 0 94.770n {vdd} 96.100n {vdd} 96.140n 0 98.730n 0 98.770n {vdd} 100.100n {vdd} 100.140n 0 102.730n 0 102.770n {vdd} 104.100n {vdd} 104.140n 0 106.730n 0 106.770n {vdd} 108.100n {vdd} 108.140n 0 110.730n 0 110.770n {vdd} 112.100n {vdd} 112.140n 0 114.730n 0 114.770n {vdd} 116.100n {vdd} 116.140n 0 118.730n 0 118.770n {vdd} 120.100n {vdd} 120.140n 0 122.730n 0 122.770n {vdd} 124.100n {vdd} 124.140n 0 126.730n 0 126.770n {vdd} 128.100n {vdd} 128.140n 0 130.730n 0 130.770n {vdd} 132.100n {vdd} 132.140n 0 134.730n 0 134.770n {vdd} 136.100n {vdd} 136.140n 0 138.730n 0 138.770n {vdd} 140.100n {vdd} 140.140n 0 142.730n 0 142.770n {vdd} 144.100n {vdd} 144.140n 0 146.730n 0 146.770n {vdd} 148.100n {vdd} 148.140n 0 150.730n 0 150.770n {vdd} 152.100n {vdd} 152.140n 0 154.730n 0 154.770n {vdd} 156.100n {vdd} 156.140n 0 158.730n 0 158.770n {vdd} 160.100n {vdd} 160.140n 0 162.730n 0 162.770n {vdd} 164.100n {vdd} 164.140n 0 166.730n 0 166.770n {vdd} 168.100n {vdd} 168.140n 0 170.730n 0 170.770n {vdd} 172.100n {vdd} 172.140n 0 174.730n 0 174.770n {vdd} 176.100n {vdd} 176.140n 0 178.730n 0 178.770n {vdd} 180.100n {vdd} 180.140n 0 182.730n 0 182.770n {vdd} 184.100n {vdd} 184.140n 0 186.730n 0 186.770n {vdd} 188.100n {vdd} 188.140n 0 190.730n 0 190.770n {vdd})
rph2 ph20 ph2 20
vph2b ph2b0 0 pwl(0 0 0.100n 0 0.140n {vdd} 2.730n {vdd} 2.770n 0 4.100n 0 4.140n {vdd} 6.730n {vdd} 6.770n 0 8.100n 0 8.140n {vdd} 10.730n {vdd} 10.770n 0 12.100n 0 12.140n {vdd} 14.730n {vdd} 14.770n 0 16.100n 0 16.140n {vdd} 18.730n {vdd} 18.770n 0 20.100n 0 20.140n {vdd} 22.730n {vdd} 22.770n 0 24.100n 0 24.140n {vdd} 26.730n {vdd} 26.770n 0 28.100n 0 28.140n {vdd} 30.730n {vdd} 30.770n 0 32.100n 0 32.140n {vdd} 34.730n {vdd} 34.770n 0 36.100n 0 36.140n {vdd} 38.730n {vdd} 38.770n 0 40.100n 0 40.140n {vdd} 42.730n {vdd} 42.770n 0 44.100n 0 44.140n {vdd} 46.730n {vdd} 46.770n 0 48.100n 0 48.140n {vdd} 50.730n {vdd} 50.770n 0 52.100n 0 52.140n {vdd} 54.730n {vdd} 54.770n 0 56.100n 0 56.140n {vdd} 58.730n {vdd} 58.770n 0 60.100n 0 60.140n {vdd} 62.730n {vdd} 62.770n 0 64.100n 0 64.140n {vdd} 66.730n {vdd} 66.770n 0 68.100n 0 68.140n {vdd} 70.730n {vdd} 70.770n 0 72.100n 0 72.140n {vdd} 74.730n {vdd} 74.770n 0 76.100n 0 76.140n {vdd} 78.730n {vdd} 78.770n 0 80.100n 0 80.140n {vdd} 82.730n {vdd} 82.770n 0 84.100n 0 84.140n {vdd} 86.730n {vdd} 86.770n 0 88.100n 0 88.140n {vdd} 90.730n {vdd} 90.770n 0 92.100n 0 92.140n {vdd} 94.730n {vdd} 94.770n 0 96.100n 0 96.140n {vdd} 98.730n {vdd} 98.770n 0 100.100n 0 100.140n {vdd} 102.730n {vdd} 102.770n 0 104.100n 0 104.140n {vdd} 106.730n {vdd} 106.770n 0 108.100n 0 108.140n {vdd} 110.730n {vdd} 110.770n 0 112.100n 0 112.140n {vdd} 114.730n {vdd} 114.770n 0 116.100n 0 116.140n {vdd} 118.730n {vdd} 118.770n 0 120.100n 0 120.140n {vdd} 122.730n {vdd} 122.770n 0 124.100n 0 124.140n {vdd} 126.730n {vdd} 126.770n 0 128.100n 0 128.140n {vdd} 130.730n {vdd} 130.770n 0 132.100n 0 132.140n {vdd} 134.730n {vdd} 134.770n 0 136.100n 0 136.140n {vdd} 138.730n {vdd} 138.770n 0 140.100n 0 140.140n {vdd} 142.730n {vdd} 142.770n 0 144.100n 0 144.140n {vdd} 146.730n {vdd} 146.770n 0 148.100n 0 148.140n {vdd} 150.730n {vdd} 150.770n 0 152.100n 0 152.140n {vdd} 154.730n {vdd} 154.770n 0 156.100n 0 156.140n {vdd} 158.730n {vdd} 158.770n 0 160.100n 0 160.140n {vdd} 162.730n {vdd} 162.770n 0 164.100n 0 164.140n {vdd} 166.730n {vdd} 166.770n 0 168.100n 0 168.140n {vdd} 170.730n {vdd} 170.770n 0 172.100n 0 172.140n {vdd} 174.730n {vdd} 174.770n 0 176.100n 0 176.140n {vdd} 178.730n {vdd} 178.770n 0 180.100n 0 180.140n {vdd} 182.730n {vdd} 182.770n 0 184.100n 0 184.140n {vdd} 186.730n {vdd} 186.770n 0 188.100n 0 188.140n {vdd} 190.730n {vdd} 190.770n 0)
rph2b ph2b0 ph2b 20

* CAL and SEL change 0.1 ns after a CLK fall, as from the controller's flip-flops, which
* work on the falling edge; the first trial's sample is the next PH1E fall, 4.5 ns later.
* SEL steps from tap to tap every 3 cycles
vcal cal0 0 pwl(0 0 10.075n 0 10.125n {vdd})
rcal cal0 cal 20
vsel1 selsource1 0 pwl(0 0 10.075n 0 10.125n {vdd} 22.075n {vdd} 22.125n 0)
rsel1 selsource1 sel1 20
vsel2 selsource2 0 pwl(0 0 22.075n 0 22.125n {vdd} 34.075n {vdd} 34.125n 0)
rsel2 selsource2 sel2 20
vsel3 selsource3 0 pwl(0 0 34.075n 0 34.125n {vdd} 46.075n {vdd} 46.125n 0)
rsel3 selsource3 sel3 20
vsel4 selsource4 0 pwl(0 0 46.075n 0 46.125n {vdd} 58.075n {vdd} 58.125n 0)
rsel4 selsource4 sel4 20
vsel5 selsource5 0 pwl(0 0 58.075n 0 58.125n {vdd} 70.075n {vdd} 70.125n 0)
rsel5 selsource5 sel5 20
vsel6 selsource6 0 pwl(0 0 70.075n 0 70.125n {vdd} 82.075n {vdd} 82.125n 0)
rsel6 selsource6 sel6 20
vsel7 selsource7 0 pwl(0 0 82.075n 0 82.125n {vdd} 94.075n {vdd} 94.125n 0)
rsel7 selsource7 sel7 20
vsel8 selsource8 0 pwl(0 0 94.075n 0 94.125n {vdd} 106.075n {vdd} 106.125n 0)
rsel8 selsource8 sel8 20
vsel9 selsource9 0 pwl(0 0 106.075n 0 106.125n {vdd} 118.075n {vdd} 118.125n 0)
rsel9 selsource9 sel9 20
vsel10 selsource10 0 pwl(0 0 118.075n 0 118.125n {vdd} 130.075n {vdd} 130.125n 0)
rsel10 selsource10 sel10 20
vsel11 selsource11 0 pwl(0 0 130.075n 0 130.125n {vdd} 142.075n {vdd} 142.125n 0)
rsel11 selsource11 sel11 20
vsel12 selsource12 0 pwl(0 0 142.075n 0 142.125n {vdd} 154.075n {vdd} 154.125n 0)
rsel12 selsource12 sel12 20
vsel13 selsource13 0 pwl(0 0 154.075n 0 154.125n {vdd} 166.075n {vdd} 166.125n 0)
rsel13 selsource13 sel13 20
vsel14 selsource14 0 pwl(0 0 166.075n 0 166.125n {vdd} 178.075n {vdd} 178.125n 0)
rsel14 selsource14 sel14 20
vsel15 selsource15 0 pwl(0 0 178.075n 0 178.125n {vdd})
rsel15 selsource15 sel15 20

xdut ain t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vs cal sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 ph1 ph1b ph2 ph2b vdd 0 sampler

* bank load: stand-in for the 15 comparators
* In calibration only the selected comparator's input capacitor follows VS; the others
* stay on their taps. Plate switches are kit NMOS of about 600 ohm at slow with ideal
* bootstrapped gate drive (VS or the tap, plus VDD), because a transmission gate of
* that resistance at slow would hang about 3.6 pF of channel on VS.
.subckt comparator_load VS TK RESET FOLLOW STAY PH1E PH1EB VDD VSS
xsv VS FOLLOW plate VSS sg13_lv_nmos w=1.5u l=0.13u
xst TK STAY plate VSS sg13_lv_nmos w=1.5u l=0.13u
xcin1 fg plate cap_cmim w=1.14u l=1.16u
xcin2 fg plate cap_cmim w=1.14u l=1.16u
xcin3 fg plate cap_cmim w=1.14u l=1.16u
xcin4 fg plate cap_cmim w=1.14u l=1.16u
xcin5 fg plate cap_cmim w=1.14u l=1.16u
xcin6 fg plate cap_cmim w=1.14u l=1.16u
xcin7 fg plate cap_cmim w=1.14u l=1.16u
xcin8 fg plate cap_cmim w=1.14u l=1.16u
xcin9 fg plate cap_cmim w=1.14u l=1.16u
xcin10 fg plate cap_cmim w=1.14u l=1.16u
xcin11 fg plate cap_cmim w=1.14u l=1.16u
xcin12 fg plate cap_cmim w=1.14u l=1.16u
xcin13 fg plate cap_cmim w=1.14u l=1.16u
xcin14 fg plate cap_cmim w=1.14u l=1.16u
xcin15 fg plate cap_cmim w=1.14u l=1.16u
xcin16 fg plate cap_cmim w=1.14u l=1.16u
xcin17 fg plate cap_cmim w=1.14u l=1.16u
xcin18 fg plate cap_cmim w=1.14u l=1.16u
xcin19 fg plate cap_cmim w=1.14u l=1.16u
xcin20 fg plate cap_cmim w=1.14u l=1.16u
xcin21 fg plate cap_cmim w=1.14u l=1.16u
xcin22 fg plate cap_cmim w=1.14u l=1.16u
xcin23 fg plate cap_cmim w=1.14u l=1.16u
xcin24 fg plate cap_cmim w=1.14u l=1.16u
xcin25 fg plate cap_cmim w=1.14u l=1.16u
xrn RESET PH1E fg VSS sg13_lv_nmos w=16u l=0.13u ng=4
xrp RESET PH1EB fg VDD sg13_lv_pmos w=16u l=0.13u ng=4
* half-width dummies clocked in antiphase, as the comparator's access switch has
xdn fg PH1EB fg VSS sg13_lv_nmos w=8u l=0.13u ng=2
xdp fg PH1E fg VDD sg13_lv_pmos w=8u l=0.13u ng=2
xcfg fg VSS cap_cmim w=5.2u l=5.2u
.ends comparator_load
bfollow1 follow1 0 v = v(ph1) / vdd * max(v(sel1), vdd - v(cal)) / vdd * (v(vs) + vdd)
bstay1 stay1 0 v = max(v(ph2), min(v(cal), vdd - v(sel1))) / vdd * (v(t1) + vdd)
xload1 vs t1 reset follow1 stay1 ph1e ph1eb vdd 0 comparator_load
bfollow2 follow2 0 v = v(ph1) / vdd * max(v(sel2), vdd - v(cal)) / vdd * (v(vs) + vdd)
bstay2 stay2 0 v = max(v(ph2), min(v(cal), vdd - v(sel2))) / vdd * (v(t2) + vdd)
xload2 vs t2 reset follow2 stay2 ph1e ph1eb vdd 0 comparator_load
bfollow3 follow3 0 v = v(ph1) / vdd * max(v(sel3), vdd - v(cal)) / vdd * (v(vs) + vdd)
bstay3 stay3 0 v = max(v(ph2), min(v(cal), vdd - v(sel3))) / vdd * (v(t3) + vdd)
xload3 vs t3 reset follow3 stay3 ph1e ph1eb vdd 0 comparator_load
bfollow4 follow4 0 v = v(ph1) / vdd * max(v(sel4), vdd - v(cal)) / vdd * (v(vs) + vdd)
bstay4 stay4 0 v = max(v(ph2), min(v(cal), vdd - v(sel4))) / vdd * (v(t4) + vdd)
xload4 vs t4 reset follow4 stay4 ph1e ph1eb vdd 0 comparator_load
bfollow5 follow5 0 v = v(ph1) / vdd * max(v(sel5), vdd - v(cal)) / vdd * (v(vs) + vdd)
bstay5 stay5 0 v = max(v(ph2), min(v(cal), vdd - v(sel5))) / vdd * (v(t5) + vdd)
xload5 vs t5 reset follow5 stay5 ph1e ph1eb vdd 0 comparator_load
bfollow6 follow6 0 v = v(ph1) / vdd * max(v(sel6), vdd - v(cal)) / vdd * (v(vs) + vdd)
bstay6 stay6 0 v = max(v(ph2), min(v(cal), vdd - v(sel6))) / vdd * (v(t6) + vdd)
xload6 vs t6 reset follow6 stay6 ph1e ph1eb vdd 0 comparator_load
bfollow7 follow7 0 v = v(ph1) / vdd * max(v(sel7), vdd - v(cal)) / vdd * (v(vs) + vdd)
bstay7 stay7 0 v = max(v(ph2), min(v(cal), vdd - v(sel7))) / vdd * (v(t7) + vdd)
xload7 vs t7 reset follow7 stay7 ph1e ph1eb vdd 0 comparator_load
bfollow8 follow8 0 v = v(ph1) / vdd * max(v(sel8), vdd - v(cal)) / vdd * (v(vs) + vdd)
bstay8 stay8 0 v = max(v(ph2), min(v(cal), vdd - v(sel8))) / vdd * (v(t8) + vdd)
xload8 vs t8 reset follow8 stay8 ph1e ph1eb vdd 0 comparator_load
bfollow9 follow9 0 v = v(ph1) / vdd * max(v(sel9), vdd - v(cal)) / vdd * (v(vs) + vdd)
bstay9 stay9 0 v = max(v(ph2), min(v(cal), vdd - v(sel9))) / vdd * (v(t9) + vdd)
xload9 vs t9 reset follow9 stay9 ph1e ph1eb vdd 0 comparator_load
bfollow10 follow10 0 v = v(ph1) / vdd * max(v(sel10), vdd - v(cal)) / vdd * (v(vs) + vdd)
bstay10 stay10 0 v = max(v(ph2), min(v(cal), vdd - v(sel10))) / vdd * (v(t10) + vdd)
xload10 vs t10 reset follow10 stay10 ph1e ph1eb vdd 0 comparator_load
bfollow11 follow11 0 v = v(ph1) / vdd * max(v(sel11), vdd - v(cal)) / vdd * (v(vs) + vdd)
bstay11 stay11 0 v = max(v(ph2), min(v(cal), vdd - v(sel11))) / vdd * (v(t11) + vdd)
xload11 vs t11 reset follow11 stay11 ph1e ph1eb vdd 0 comparator_load
bfollow12 follow12 0 v = v(ph1) / vdd * max(v(sel12), vdd - v(cal)) / vdd * (v(vs) + vdd)
bstay12 stay12 0 v = max(v(ph2), min(v(cal), vdd - v(sel12))) / vdd * (v(t12) + vdd)
xload12 vs t12 reset follow12 stay12 ph1e ph1eb vdd 0 comparator_load
bfollow13 follow13 0 v = v(ph1) / vdd * max(v(sel13), vdd - v(cal)) / vdd * (v(vs) + vdd)
bstay13 stay13 0 v = max(v(ph2), min(v(cal), vdd - v(sel13))) / vdd * (v(t13) + vdd)
xload13 vs t13 reset follow13 stay13 ph1e ph1eb vdd 0 comparator_load
bfollow14 follow14 0 v = v(ph1) / vdd * max(v(sel14), vdd - v(cal)) / vdd * (v(vs) + vdd)
bstay14 stay14 0 v = max(v(ph2), min(v(cal), vdd - v(sel14))) / vdd * (v(t14) + vdd)
xload14 vs t14 reset follow14 stay14 ph1e ph1eb vdd 0 comparator_load
bfollow15 follow15 0 v = v(ph1) / vdd * max(v(sel15), vdd - v(cal)) / vdd * (v(vs) + vdd)
bstay15 stay15 0 v = max(v(ph2), min(v(cal), vdd - v(sel15))) / vdd * (v(t15) + vdd)
xload15 vs t15 reset follow15 stay15 ph1e ph1eb vdd 0 comparator_load

.save v(open) v(ph1e) v(vs) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(xdut.gate)

.control
tran 10p 192.00n

* VS against the new tap at the next-but-one sample after SEL moves
let tap_error_mv = 0
let found = 0
let vs1 = -1
meas tran vs1 find v(vs) when v(ph1e)=v(open) fall=4
let tap1 = -1
meas tran tap1 find v(t1) when v(ph1e)=v(open) fall=4
if vs1 > 0
  let error1 = (vs1 - tap1) * 1000
  let found = found + 1
  if abs(error1) > tap_error_mv
    let tap_error_mv = abs(error1)
  end
end
let vs2 = -1
meas tran vs2 find v(vs) when v(ph1e)=v(open) fall=7
let tap2 = -1
meas tran tap2 find v(t2) when v(ph1e)=v(open) fall=7
if vs2 > 0
  let error2 = (vs2 - tap2) * 1000
  let found = found + 1
  if abs(error2) > tap_error_mv
    let tap_error_mv = abs(error2)
  end
end
let vs3 = -1
meas tran vs3 find v(vs) when v(ph1e)=v(open) fall=10
let tap3 = -1
meas tran tap3 find v(t3) when v(ph1e)=v(open) fall=10
if vs3 > 0
  let error3 = (vs3 - tap3) * 1000
  let found = found + 1
  if abs(error3) > tap_error_mv
    let tap_error_mv = abs(error3)
  end
end
let vs4 = -1
meas tran vs4 find v(vs) when v(ph1e)=v(open) fall=13
let tap4 = -1
meas tran tap4 find v(t4) when v(ph1e)=v(open) fall=13
if vs4 > 0
  let error4 = (vs4 - tap4) * 1000
  let found = found + 1
  if abs(error4) > tap_error_mv
    let tap_error_mv = abs(error4)
  end
end
let vs5 = -1
meas tran vs5 find v(vs) when v(ph1e)=v(open) fall=16
let tap5 = -1
meas tran tap5 find v(t5) when v(ph1e)=v(open) fall=16
if vs5 > 0
  let error5 = (vs5 - tap5) * 1000
  let found = found + 1
  if abs(error5) > tap_error_mv
    let tap_error_mv = abs(error5)
  end
end
let vs6 = -1
meas tran vs6 find v(vs) when v(ph1e)=v(open) fall=19
let tap6 = -1
meas tran tap6 find v(t6) when v(ph1e)=v(open) fall=19
if vs6 > 0
  let error6 = (vs6 - tap6) * 1000
  let found = found + 1
  if abs(error6) > tap_error_mv
    let tap_error_mv = abs(error6)
  end
end
let vs7 = -1
meas tran vs7 find v(vs) when v(ph1e)=v(open) fall=22
let tap7 = -1
meas tran tap7 find v(t7) when v(ph1e)=v(open) fall=22
if vs7 > 0
  let error7 = (vs7 - tap7) * 1000
  let found = found + 1
  if abs(error7) > tap_error_mv
    let tap_error_mv = abs(error7)
  end
end
let vs8 = -1
meas tran vs8 find v(vs) when v(ph1e)=v(open) fall=25
let tap8 = -1
meas tran tap8 find v(t8) when v(ph1e)=v(open) fall=25
if vs8 > 0
  let error8 = (vs8 - tap8) * 1000
  let found = found + 1
  if abs(error8) > tap_error_mv
    let tap_error_mv = abs(error8)
  end
end
let vs9 = -1
meas tran vs9 find v(vs) when v(ph1e)=v(open) fall=28
let tap9 = -1
meas tran tap9 find v(t9) when v(ph1e)=v(open) fall=28
if vs9 > 0
  let error9 = (vs9 - tap9) * 1000
  let found = found + 1
  if abs(error9) > tap_error_mv
    let tap_error_mv = abs(error9)
  end
end
let vs10 = -1
meas tran vs10 find v(vs) when v(ph1e)=v(open) fall=31
let tap10 = -1
meas tran tap10 find v(t10) when v(ph1e)=v(open) fall=31
if vs10 > 0
  let error10 = (vs10 - tap10) * 1000
  let found = found + 1
  if abs(error10) > tap_error_mv
    let tap_error_mv = abs(error10)
  end
end
let vs11 = -1
meas tran vs11 find v(vs) when v(ph1e)=v(open) fall=34
let tap11 = -1
meas tran tap11 find v(t11) when v(ph1e)=v(open) fall=34
if vs11 > 0
  let error11 = (vs11 - tap11) * 1000
  let found = found + 1
  if abs(error11) > tap_error_mv
    let tap_error_mv = abs(error11)
  end
end
let vs12 = -1
meas tran vs12 find v(vs) when v(ph1e)=v(open) fall=37
let tap12 = -1
meas tran tap12 find v(t12) when v(ph1e)=v(open) fall=37
if vs12 > 0
  let error12 = (vs12 - tap12) * 1000
  let found = found + 1
  if abs(error12) > tap_error_mv
    let tap_error_mv = abs(error12)
  end
end
let vs13 = -1
meas tran vs13 find v(vs) when v(ph1e)=v(open) fall=40
let tap13 = -1
meas tran tap13 find v(t13) when v(ph1e)=v(open) fall=40
if vs13 > 0
  let error13 = (vs13 - tap13) * 1000
  let found = found + 1
  if abs(error13) > tap_error_mv
    let tap_error_mv = abs(error13)
  end
end
let vs14 = -1
meas tran vs14 find v(vs) when v(ph1e)=v(open) fall=43
let tap14 = -1
meas tran tap14 find v(t14) when v(ph1e)=v(open) fall=43
if vs14 > 0
  let error14 = (vs14 - tap14) * 1000
  let found = found + 1
  if abs(error14) > tap_error_mv
    let tap_error_mv = abs(error14)
  end
end
let vs15 = -1
meas tran vs15 find v(vs) when v(ph1e)=v(open) fall=46
let tap15 = -1
meas tran tap15 find v(t15) when v(ph1e)=v(open) fall=46
if vs15 > 0
  let error15 = (vs15 - tap15) * 1000
  let found = found + 1
  if abs(error15) > tap_error_mv
    let tap_error_mv = abs(error15)
  end
end

* VS on each tap at its last sample, before SEL moves on
let tap_settled_mv = 0
let vsend1 = -1
meas tran vsend1 find v(vs) when v(ph1e)=v(open) fall=5
let tapend1 = -1
meas tran tapend1 find v(t1) when v(ph1e)=v(open) fall=5
if vsend1 > 0 & abs(vsend1 - tapend1) * 1000 > tap_settled_mv
  let tap_settled_mv = abs(vsend1 - tapend1) * 1000
end
let vsend2 = -1
meas tran vsend2 find v(vs) when v(ph1e)=v(open) fall=8
let tapend2 = -1
meas tran tapend2 find v(t2) when v(ph1e)=v(open) fall=8
if vsend2 > 0 & abs(vsend2 - tapend2) * 1000 > tap_settled_mv
  let tap_settled_mv = abs(vsend2 - tapend2) * 1000
end
let vsend3 = -1
meas tran vsend3 find v(vs) when v(ph1e)=v(open) fall=11
let tapend3 = -1
meas tran tapend3 find v(t3) when v(ph1e)=v(open) fall=11
if vsend3 > 0 & abs(vsend3 - tapend3) * 1000 > tap_settled_mv
  let tap_settled_mv = abs(vsend3 - tapend3) * 1000
end
let vsend4 = -1
meas tran vsend4 find v(vs) when v(ph1e)=v(open) fall=14
let tapend4 = -1
meas tran tapend4 find v(t4) when v(ph1e)=v(open) fall=14
if vsend4 > 0 & abs(vsend4 - tapend4) * 1000 > tap_settled_mv
  let tap_settled_mv = abs(vsend4 - tapend4) * 1000
end
let vsend5 = -1
meas tran vsend5 find v(vs) when v(ph1e)=v(open) fall=17
let tapend5 = -1
meas tran tapend5 find v(t5) when v(ph1e)=v(open) fall=17
if vsend5 > 0 & abs(vsend5 - tapend5) * 1000 > tap_settled_mv
  let tap_settled_mv = abs(vsend5 - tapend5) * 1000
end
let vsend6 = -1
meas tran vsend6 find v(vs) when v(ph1e)=v(open) fall=20
let tapend6 = -1
meas tran tapend6 find v(t6) when v(ph1e)=v(open) fall=20
if vsend6 > 0 & abs(vsend6 - tapend6) * 1000 > tap_settled_mv
  let tap_settled_mv = abs(vsend6 - tapend6) * 1000
end
let vsend7 = -1
meas tran vsend7 find v(vs) when v(ph1e)=v(open) fall=23
let tapend7 = -1
meas tran tapend7 find v(t7) when v(ph1e)=v(open) fall=23
if vsend7 > 0 & abs(vsend7 - tapend7) * 1000 > tap_settled_mv
  let tap_settled_mv = abs(vsend7 - tapend7) * 1000
end
let vsend8 = -1
meas tran vsend8 find v(vs) when v(ph1e)=v(open) fall=26
let tapend8 = -1
meas tran tapend8 find v(t8) when v(ph1e)=v(open) fall=26
if vsend8 > 0 & abs(vsend8 - tapend8) * 1000 > tap_settled_mv
  let tap_settled_mv = abs(vsend8 - tapend8) * 1000
end
let vsend9 = -1
meas tran vsend9 find v(vs) when v(ph1e)=v(open) fall=29
let tapend9 = -1
meas tran tapend9 find v(t9) when v(ph1e)=v(open) fall=29
if vsend9 > 0 & abs(vsend9 - tapend9) * 1000 > tap_settled_mv
  let tap_settled_mv = abs(vsend9 - tapend9) * 1000
end
let vsend10 = -1
meas tran vsend10 find v(vs) when v(ph1e)=v(open) fall=32
let tapend10 = -1
meas tran tapend10 find v(t10) when v(ph1e)=v(open) fall=32
if vsend10 > 0 & abs(vsend10 - tapend10) * 1000 > tap_settled_mv
  let tap_settled_mv = abs(vsend10 - tapend10) * 1000
end
let vsend11 = -1
meas tran vsend11 find v(vs) when v(ph1e)=v(open) fall=35
let tapend11 = -1
meas tran tapend11 find v(t11) when v(ph1e)=v(open) fall=35
if vsend11 > 0 & abs(vsend11 - tapend11) * 1000 > tap_settled_mv
  let tap_settled_mv = abs(vsend11 - tapend11) * 1000
end
let vsend12 = -1
meas tran vsend12 find v(vs) when v(ph1e)=v(open) fall=38
let tapend12 = -1
meas tran tapend12 find v(t12) when v(ph1e)=v(open) fall=38
if vsend12 > 0 & abs(vsend12 - tapend12) * 1000 > tap_settled_mv
  let tap_settled_mv = abs(vsend12 - tapend12) * 1000
end
let vsend13 = -1
meas tran vsend13 find v(vs) when v(ph1e)=v(open) fall=41
let tapend13 = -1
meas tran tapend13 find v(t13) when v(ph1e)=v(open) fall=41
if vsend13 > 0 & abs(vsend13 - tapend13) * 1000 > tap_settled_mv
  let tap_settled_mv = abs(vsend13 - tapend13) * 1000
end
let vsend14 = -1
meas tran vsend14 find v(vs) when v(ph1e)=v(open) fall=44
let tapend14 = -1
meas tran tapend14 find v(t14) when v(ph1e)=v(open) fall=44
if vsend14 > 0 & abs(vsend14 - tapend14) * 1000 > tap_settled_mv
  let tap_settled_mv = abs(vsend14 - tapend14) * 1000
end
let vsend15 = -1
meas tran vsend15 find v(vs) when v(ph1e)=v(open) fall=47
let tapend15 = -1
meas tran tapend15 find v(t15) when v(ph1e)=v(open) fall=47
if vsend15 > 0 & abs(vsend15 - tapend15) * 1000 > tap_settled_mv
  let tap_settled_mv = abs(vsend15 - tapend15) * 1000
end

* the input switch must stay off in calibration
let gate_cal_max_v = -1
meas tran gate_cal_max_v max v(xdut.gate) from=9.10n to=192.00n
print error1 error2 error3 error4 error5 error6 error7 error8 error9 error10 error11 error12 error13 error14 error15
print tap_error_mv tap_settled_mv found gate_cal_max_v
.endc
.end
