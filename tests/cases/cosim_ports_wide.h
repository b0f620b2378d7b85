// Port lines with one 40-bit output, which the d_cosim shim cannot read
class Vlng {
  public:
    VL_IN8(&inputs,2,0);
    VL_OUT64(&outputs,39,0);
};
