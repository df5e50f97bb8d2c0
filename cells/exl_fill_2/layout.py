import sys

from exlatch.assemble import Assembly

Assembly("exl_fill_2", sites=2).finish(sys.argv[1])
