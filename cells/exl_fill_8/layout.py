import sys

from exlatch.assemble import Assembly

Assembly("exl_fill_8", sites=8).finish(sys.argv[1])
