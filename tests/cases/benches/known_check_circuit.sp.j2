* what the made-up check reads: TOP - S at the span, moved by the remembered start of SHIFT, so that every
* operating point after the first remembered one sees the shift
VSHIFT shift 0 {{ shift }}
VTAIL tail 0 1
VSPAN top tail {{ '{' }}{{ span }} + start_shift{{ '}' }}
