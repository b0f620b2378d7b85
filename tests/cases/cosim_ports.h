// Port lines in the form of a Verilated model header, for the calibration bench tests
class Vlng {
  public:
    VL_IN8(&inputs,2,0);
    VL_OUT16(&controls,11,0);
    VL_OUT(&trim,27,0);
};
