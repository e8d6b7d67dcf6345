Model records
=============

This page is written by ``doc/records.py`` from the files that ``make model-records``
leaves in ``build/model-records``. At each corner the model bench fits the Verilog-A
model to the extracted core and network, and ``model/sweep.py`` runs
the fitted model at 80% of full scale from 10 kHz to 1 MHz and at 100 kHz from 10% to
120% of full scale, in ranges H, M and L. The transistor figures are from the extracted
core: the thd_h, thd_m and thd_l benches at 100 kHz and the model bench's own
transistor run at 1 MHz.
The model leaves out the follower's distortion and the swing limits at x and z, which
matter most at 100 kHz and at the slow, hot corner, so the tables give both views there.
The own rows compare the two at 1 MHz, where the mirror and the Y port dominate.

tt
--

.. table:: THD in dBc at 80% of full scale, tt

   ====  =======  =============  =======  =============  =======  =============
   kHz   H model  H transistors  M model  M transistors  L model  L transistors
   ====  =======  =============  =======  =============  =======  =============
   10    -55.1                   -55.0                   -55.4                 
   20    -55.1                   -55.0                   -55.3                 
   50    -54.8                   -54.9                   -55.1                 
   100   -54.2    -52.8          -54.4    -53.0          -54.3    -52.9        
   200   -52.3                   -53.1                   -52.4                 
   500   -47.5                   -49.4                   -48.0                 
   1000  -43.3    -42.7          -45.9    -44.9          -44.6    -43.8        
   ====  =======  =============  =======  =============  =======  =============

.. table:: Model THD in dBc at 100 kHz against amplitude, tt

   ===============  =======  =======  =======
   % of full scale  range H  range M  range L
   ===============  =======  =======  =======
   10               -72.3    -72.5    -72.4  
   20               -66.2    -66.5    -66.4  
   40               -60.2    -60.4    -60.4  
   60               -56.7    -56.9    -56.8  
   80               -54.2    -54.4    -54.3  
   90               -53.2    -53.4    -53.3  
   100              -52.2    -52.5    -52.4  
   110              -51.4    -51.6    -51.5  
   120              -50.6    -50.9    -50.8  
   ===============  =======  =======  =======

The model's dynamic range at tt is 56.7 dB, with 5 uA peak as the largest input within -40 dBc and 5.15 nA rms of input noise from 10 kHz to 1 MHz.

ss_hot
------

.. table:: THD in dBc at 80% of full scale, ss_hot

   ====  =======  =============  =======  =============  =======  =============
   kHz   H model  H transistors  M model  M transistors  L model  L transistors
   ====  =======  =============  =======  =============  =======  =============
   10    -53.4                   -53.3                   -53.3                 
   20    -53.3                   -53.2                   -53.3                 
   50    -53.0                   -53.1                   -53.1                 
   100   -52.3    -48.2          -52.6    -48.3          -52.4    -48.3        
   200   -50.3                   -51.3                   -50.6                 
   500   -45.8                   -47.9                   -46.9                 
   1000  -41.8    -41.3          -44.6    -43.8          -43.6    -42.9        
   ====  =======  =============  =======  =============  =======  =============

.. table:: Model THD in dBc at 100 kHz against amplitude, ss_hot

   ===============  =======  =======  =======
   % of full scale  range H  range M  range L
   ===============  =======  =======  =======
   10               -70.6    -70.8    -70.5  
   20               -64.5    -64.7    -64.5  
   40               -58.5    -58.7    -58.5  
   60               -54.9    -55.2    -54.9  
   80               -52.3    -52.6    -52.4  
   90               -51.1    -51.5    -51.3  
   100              -50.0    -50.5    -50.3  
   110              -49.1    -49.6    -49.5  
   120              -48.2    -48.8    -48.7  
   ===============  =======  =======  =======

The model's dynamic range at ss_hot is 56.1 dB, with 5 uA peak as the largest input within -40 dBc and 5.57 nA rms of input noise from 10 kHz to 1 MHz.
